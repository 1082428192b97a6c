* weak: a weak harvester with flipping off takes no net charge from VRECT (design review R1)
* VP = 2.4 V (IP = 30.16 uA at 200 Hz), below VRECT: the bridge must never conduct, and
* S_OUT must stay open through every zero crossing of VBF. CP starts centred
* (VBF = -VP), so the run is in its steady state from the start. FLIP_EN is low throughout.
* Figure: i_sink_avg_na, the sink's mean current over two tone periods (5 to 15 ms), positive
* into the sink; a negative value means charge taken from VRECT.
.param ip=30.16u ftone=200 vd_at=0 vh_at=0 rst_at=50u clk_at=125u en_off=1n
.include benches/fixture.inc
.ic v(vhar_p)=0 v(vhar_n)=2.4

.control
save v(vdd) i(vs) v(vhar_p) v(vhar_n)
tran 2u 15m 0 2u
meas tran isink avg i(vs) from=5m to=15m
meas tran imin min i(vs) from=5m to=15m
let i_sink_avg_na = isink*1e9
let i_sink_min_ua = imin*1e6
print i_sink_avg_na i_sink_min_ua
.endc
.end
