* harvest: the whole kimflip macro on transistors, calibrating, harvesting, then with flipping disabled
* kimflip specification, sections 2 and 5 (rows 1, 2, 6), section 6 (ratings); kimflip
* architecture, section 6. Every block is transistors; kf_ctrl is the synthesised netlist of
* sky130_fd_sc_hd cells (build/rtl/kf_ctrl.spice, made by `make`).
*
* Timeline: supplies ramp in 10 us, RST_N rises at 50 us; the reference starts and READY
* rises; each half period of the 200 Hz tone gives one flip, the first six calibrate the
* code (flips at 2.5 ... 15 ms), the code is frozen from about 16 ms on. Measured with
* flipping: 17.6 to 20.1 ms, the half period after the first flip with the frozen code
* (17.5 ms), with the next one (20 ms). FLIP_EN falls at 20.2 ms; measured without flipping:
* 22.6 to 25.1 ms, the half period after the first zero crossing without a flip. The bridge
* and the flip path are symmetric and the bridge clamps VBF every half period, so a half
* period is the steady state (the whole-macro run costs about 2 CPU minutes a simulated ms).
.param ip=60u ftone=200 vd_at=0 vh_at=0 rst_at=50u clk_at=125u en_off=20.2m
.include benches/fixture.inc

.control
save v(vdd) v(vhar_p) v(vhar_n) v(vrect) i(vs) i(vh) i(vd) v(cald) v(vhs) v(vds)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xk.flip) v(xk.ready)
.include build/ratings/harvest_save.inc
tran 1u 25.1m 0 2u
* harvested power: what the macro delivers into the 3.0 V node, i.e. into the sink
let p_sink = v(vrect)*i(vs)
meas tran pf avg p_sink from=17.6m to=20.1m
meas tran pn avg p_sink from=22.6m to=25.1m
let p_flip_uw = pf*1e6
let p_noflip_uw = pn*1e6
let gain = pf/pn
* power from VHIGH and VDD after the code froze
let p_sup = -(v(vhs)*i(vh) + v(vds)*i(vd))
meas tran ps avg p_sup from=17.6m to=20.1m
let p_supply_uw = ps*1e6
meas tran d0 find v(d0) at=20.1m
meas tran d1 find v(d1) at=20.1m
meas tran d2 find v(d2) at=20.1m
meas tran d3 find v(d3) at=20.1m
meas tran d4 find v(d4) at=20.1m
meas tran d5 find v(d5) at=20.1m
meas tran cd find v(cald) at=17m
let code = (d0 gt 0.9) + 2*(d1 gt 0.9) + 4*(d2 gt 0.9) + 8*(d3 gt 0.9) + 16*(d4 gt 0.9) + 32*(d5 gt 0.9)
let cal_done_at_17ms = cd gt 0.9
meas tran t_ready when v(xk.ready)={vdd/2} rise=1 td=1u
let t_ready_us = t_ready*1e6
print code cal_done_at_17ms t_ready_us p_noflip_uw
* the figures with flipping count only with the frozen code: none if the search had not
* finished when the measurement began
if cal_done_at_17ms
  print p_flip_uw gain p_supply_uw
else
  echo "harvest: the code was not frozen at 17 ms; no figure with flipping"
end
.include build/ratings/harvest_meas.inc
.endc
.end
