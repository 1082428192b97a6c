* order: start-up calibration with either supply first and RST_N released early (design
* review R5). RST_N rises at 5 us, before either supply; VDD's ramp starts at {vd_at} and
* VHIGH's at {vh_at}; `make supply-order` runs (0, 0) (the clean sequence), (0, 100 us)
* and (100 us, 0), at 0 and 70 C. The cal bench's tone (a flip every 1.67 ms).
* Figures: the frozen code, and the longest FLIP pulse of the run (a pulse longer than the
* KILL guard, two clock periods, would mean a flip running on a missing reference).
.param ip=90u ftone=300 vd_at=0 vh_at=0 rst_at=5u clk_at=125u en_off=1
.include benches/fixture.inc

.control
save v(vdd) v(xk.flip) v(cald) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 1u 11.5m 0 2u
meas tran d0 find v(d0) at=11.4m
meas tran d1 find v(d1) at=11.4m
meas tran d2 find v(d2) at=11.4m
meas tran d3 find v(d3) at=11.4m
meas tran d4 find v(d4) at=11.4m
meas tran d5 find v(d5) at=11.4m
meas tran cd find v(cald) at=11.4m
let code = (d0 gt 0.9) + 2*(d1 gt 0.9) + 4*(d2 gt 0.9) + 8*(d3 gt 0.9) + 16*(d4 gt 0.9) + 32*(d5 gt 0.9)
let cal_done = cd gt 0.9
* the longest FLIP pulse
let fl = v(xk.flip) gt 0.9
let tv = time
let len = length(fl)
let i = 1
let tr = 0
let wmax = 0
while i < len
  if fl[i] > fl[i-1]
    let tr = tv[i]
  end
  if fl[i] < fl[i-1]
    if tv[i] - tr > wmax
      let wmax = tv[i] - tr
    end
  end
  let i = i + 1
end
let flip_max_us = wmax*1e6
print code cal_done flip_max_us
.endc
.end
