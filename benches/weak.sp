* weak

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
