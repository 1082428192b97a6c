* harvest

.param ip=60u ftone=200 vd_at=0 vh_at=0 rst_at=50u clk_at=125u en_off=22.7m tmax=2u
.csparam tmax={tmax}
.include benches/fixture.inc
.include build/rtl/kf_ctrl_power.inc
.csparam p_ctrl={p_ctrl_uw}

.control
save v(vdd) v(vhar_p) v(vhar_n) v(vrect) i(vs) i(vh) i(vd) v(cald) v(vhs) v(vds)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xk.flip) v(xk.ready)
.include build/ratings/harvest_save.inc
tran 1u 27.6m 0 $&tmax
let time_points = length(time)
print time_points
* the start-up's share of them (the supplies' ramp and the reference's start, first 15 us)
let in_start = time le 15u
let pts_startup = mean(in_start)*time_points
print pts_startup
let vh = v(vdd)[length(time) - 1]/2
* harvested power: what the macro delivers into the 3.0 V node, i.e. into the sink
let p_sink = v(vrect)*i(vs)
meas tran pf avg p_sink from=20.1m to=22.6m
meas tran pn avg p_sink from=25.1m to=27.6m
let p_flip_uw = pf*1e6
let p_noflip_uw = pn*1e6
let gain = pf/pn
* power from VHIGH and VDD after the code froze: the macro's transistors (kf_ctrl's edge
* cells among them), plus kf_ctrl's own logic, which the co-simulation runs without a
* supply current: p_ctrl_uw, its leakage and clock power from the kit's typical Liberty
* (build/rtl/kf_ctrl_power.inc, made by scripts/ctrl_power.py)
let p_sup = -(v(vhs)*i(vh) + v(vds)*i(vd))
meas tran ps avg p_sup from=20.1m to=22.6m
let p_supply_macro_uw = ps*1e6
let p_ctrl_uw = p_ctrl
let p_supply_uw = p_supply_macro_uw + p_ctrl_uw
* the frozen code, read from the DELAY pins
let bits = vector(6)
let bits[0] = v(d0)[length(time) - 1] gt vh
let bits[1] = v(d1)[length(time) - 1] gt vh
let bits[2] = v(d2)[length(time) - 1] gt vh
let bits[3] = v(d3)[length(time) - 1] gt vh
let bits[4] = v(d4)[length(time) - 1] gt vh
let bits[5] = v(d5)[length(time) - 1] gt vh
let code = bits[0] + 2*bits[1] + 4*bits[2] + 8*bits[3] + 16*bits[4] + 32*bits[5]
* READY's and CAL_DONE's rise; a run where either never rises prints no figure that needs it
let rdy = v(xk.ready) gt vh
let cdn = v(cald) gt vh
let t_ready = 0
let t_cal = 0
if vecmax(rdy) gt 0
  meas tran t_ready when v(xk.ready)=$&vh rise=1
end
if vecmax(cdn) gt 0
  meas tran t_cal when v(cald)=$&vh rise=1
end
let t_ready_us = t_ready*1e6
let t_cal_ms = t_cal*1e3
print code
print t_ready_us
print t_cal_ms
print p_noflip_uw
* FLIP pulses counted on the FLIP node: rising edges between two accepted time points
let fl = v(xk.flip) gt vh
let n = length(time)
let fa = fl[0,n-2]
let fb = fl[1,n-1]
let tb = time[1,n-1]
let rises = fb*(1 - fa)
let flips_total = mean(rises)*(n - 1)
print flips_total
if (t_ready gt 0) and (t_cal gt 0) and (t_cal lt 20m)
  let win = (tb gt t_ready)*(tb lt t_cal)
  let cal_flips = mean(rises*win)*(n - 1)
  print cal_flips
  * the first flip after the freeze: |VBF| as FLIP rises and 1 us after it falls
  let vbf = v(vhar_p) - v(vhar_n)
  let tf0 = 0
  let tf1 = 0
  meas tran tf0 when v(xk.flip)=$&vh rise=1 from=$&t_cal
  meas tran tf1 when v(xk.flip)=$&vh fall=1 from=$&tf0
  let tb1 = tf1 + 1u
  meas tran vbf0 find vbf at=$&tf0
  meas tran vbf1 find vbf at=$&tb1
  let ratio_frozen = abs(vbf1)/abs(vbf0)
  let w_frozen_us = (tf1 - tf0)*1e6
  * that flip's share of the time points, from 1 us before FLIP rises to 2 us after it falls
  let in_flip = (time ge (tf0 - 1u)) and (time le (tf1 + 2u))
  let pts_flip = mean(in_flip)*time_points
  print pts_flip
  print ratio_frozen
  print w_frozen_us
  print p_flip_uw
  print gain
  print p_supply_macro_uw
  print p_ctrl_uw
  print p_supply_uw
else
  echo "harvest: READY or CAL_DONE never rose, or CAL_DONE rose after 20 ms: no figure with flipping"
end
.include build/ratings/harvest_meas.inc
.endc
.end
