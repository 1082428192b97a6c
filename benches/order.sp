* order

.param ip=90u ftone=300 vd_at=0 vh_at=0 rst_at=1n clk_at=125u en_off=1
.csparam vddc={vdd}
.include benches/fixture.inc

.control
save v(vdd) v(vhigh) v(xk.flip) v(xk.por_n) v(cald) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 1u 14.5m 0 2u
let time_points = length(time)
echo "time_points = $&time_points"
meas tran d0 find v(d0) at=14.4m
meas tran d1 find v(d1) at=14.4m
meas tran d2 find v(d2) at=14.4m
meas tran d3 find v(d3) at=14.4m
meas tran d4 find v(d4) at=14.4m
meas tran d5 find v(d5) at=14.4m
meas tran cd find v(cald) at=14.4m
let code = (d0 gt 0.9) + 2*(d1 gt 0.9) + 4*(d2 gt 0.9) + 8*(d3 gt 0.9) + 16*(d4 gt 0.9) + 32*(d5 gt 0.9)
let cal_done = cd gt 0.9
* the longest FLIP pulse, the FLIP pulses before CAL_DONE rises, POR_N's last rise
let fl = v(xk.flip) gt 0.9
let cdv = v(cald) gt 0.9
let pv = v(xk.por_n) gt vddc/2
let tv = time
let len = length(fl)
let i = 1
let tr = 0
let wmax = 0
let nflip = 0
let tpor = 0
while i < len
  if fl[i] > fl[i-1]
    let tr = tv[i]
    if cdv[i] < 1
      let nflip = nflip + 1
    end
  end
  if fl[i] < fl[i-1]
    if tv[i] - tr > wmax
      let wmax = tv[i] - tr
    end
  end
  if pv[i] > pv[i-1]
    let tpor = tv[i]
  end
  let i = i + 1
end
let flip_max_us = wmax*1e6
let cal_flips = nflip
* from the later supply reaching its minimum
meas tran t_vd when v(vdd)=1.6119 rise=1
meas tran t_vh when v(vhigh)=4.4775 rise=1
let t_min = t_vd
if t_vh > t_vd
  let t_min = t_vh
end
let t_por_us = 9999
if tpor > 0
  let t_por_us = (tpor - t_min)*1e6
end
print code cal_done cal_flips flip_max_us t_por_us
.endc
.end
