* codeloss

* the code that the whole macro's search froze (the harvest run; set by
* scripts/harvest_run.py), and the step limit of the flips
.param tmx = 200n
.csparam cfz = {cfz}
.csparam tmx = {tmx}
.csparam vhalf = {vdd/2}
.csparam vddc = {vdd}

.include benches/flippath.inc

.control
save v(vhar_p) v(vhar_n) v(flip)
* every vector that lives across a transient is made here, before the first one
let vh = vhalf
let code = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let tend = 0
let vpre = 0
let d = 0
let cur = 0
let go = 0
let j = 0
let cc = 0
let nxt = 0
let rbest = 0
let rr = 0
let k = 0
let lp = 0
let ln = 0
let pts_mean = 0
let ptsmax = 0
let ptssum = 0
let nflip = 0
* flip ratios with CAL_DONE high: index code (direction p) and 64 + code (n); -1 until
* simulated
let rat = vector(128)*0 - 1
let best_ratio_p = 0
let best_ratio_n = 0
let best_code_p = 0
let best_code_n = 0
* the width bound: W(code) = W(63)*13/(76 - code) (kf_oneshot), from the last width measured
let wlast = 8u*13/44
let clast = 32

* in each direction, from the frozen code to the best code (benches/climb.inc)
alter vcd dc = $&vddc
alter vrof dc = 0
let d = 0
while d < 2
  let vpre = 3.0 - 6.0*d
  alter vpre dc = $&vpre
  let cur = cfz
.include benches/climb.inc
  let d = d + 1
end
let k = 0
while k < 64
  if rat[k] gt best_ratio_p
    let best_ratio_p = rat[k]
    let best_code_p = k
  end
  if rat[64 + k] gt best_ratio_n
    let best_ratio_n = rat[64 + k]
    let best_code_n = k
  end
  let k = k + 1
end
let ratio_cfz_p = rat[cfz]
let ratio_cfz_n = rat[64 + cfz]
let lp = best_ratio_p - ratio_cfz_p
let ln = best_ratio_n - ratio_cfz_n
let code_loss = lp*(lp ge ln) + ln*(ln gt lp)
echo "flip_best_code_p = $&best_code_p"
echo "flip_best_ratio_p = $&best_ratio_p"
echo "flip_best_code_n = $&best_code_n"
echo "flip_best_ratio_n = $&best_ratio_n"
echo "flip_ratio_frozen_p = $&ratio_cfz_p"
echo "flip_ratio_frozen_n = $&ratio_cfz_n"
echo "code_loss = $&code_loss"
let pts_mean = ptssum/nflip
echo "climb_pts_max = $&ptsmax"
echo "climb_pts_mean = $&pts_mean"
echo "climb_flips = $&nflip"
.endc
.end
