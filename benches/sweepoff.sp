* sweepoff

.param tmx = 200n
* the residue comparator's offset, forced: its largest 3 sigma over -0.7 to 3.0 V in at any
* corner (4.24 mV at 1.2 V, ff_hot, resoff with 30 samples)
.param roff_p = 4.3m
.param roff_n = 4.3m
.csparam tmx = {tmx}
.csparam roff_p = {roff_p}
.csparam roff_n = {roff_n}
.csparam vhalf = {vdd/2}
.csparam vddc = {vdd}

.include benches/flippath.inc

.control
save v(vhar_p) v(vhar_n) v(flip) v(res)
* every vector that lives across a transient is made here, before the first one
let vh = vhalf
let code = 0
let under = 0
let dirb = 0
let resn = 0
let early = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let tend = 0
let vpre = 0
let vop = 0
let cs = 0
let vo = 0
let d = 0
let s = 0
let j = 0
let cc = 0
let cur = 0
let go = 0
let nxt = 0
let rbest = 0
let lp = 0
let ln = 0
let lo = 0
let pts_mean = 0
let ptsmax = 0
let ptssum = 0
let nflip = 0
let offs = vector(2)
let offs[0] = 1
let offs[1] = -1
let fc = vector(2)
* flip ratios with CAL_DONE high, no offset: index code (direction p) and 64 + code (n);
* -1 until simulated
let rat = vector(128)*0 - 1
let best_ratio_p = 0
let best_ratio_n = 0
let best_code_p = 0
let best_code_n = 0
let n_codes_p = 0
let n_codes_n = 0
* the width bound: W(code) = W(63)*13/(76 - code) (kf_oneshot), from the last width measured
let wlast = 8u*13/44
let clast = 32

* ============ the search with the residue comparator's offset at +3 and -3 sigma ============
alter vcd dc = 0
let cs = 0
while cs < 2
  let vo = offs[cs]
  let code = 32
  let under = 32
  let dirb = 0
  while under ge 1
    let vpre = 3.0 - 6.0*dirb
    alter vpre dc = $&vpre
    let vop = vo*(roff_p*(dirb eq 0) + roff_n*(dirb eq 1))
    alter vrof dc = $&vop
.include benches/flipcode.inc
    let tend = 0.2u + 1.3*wlast*(76 - clast)/(76 - code) + 1.3u
    tran 10n $&tend 0 $&tmx
    let npts = length(time)
    let ptssum = ptssum + npts
    let nflip = nflip + 1
    let ptsmax = ptsmax*(ptsmax ge npts) + npts*(npts gt ptsmax)
    meas tran tr when v(flip)=$&vh rise=1
    meas tran tf when v(flip)=$&vh fall=1
    let ta = tf + 1.0u
    if ta gt tend
      echo "sweepoff: FLIP fell at $&tf s, less than 1 us before the run's end $&tend s"
      quit 1
    end
    let wlast = tf - tr
    let clast = code
    meas tran resv find v(res) at=$&ta
    let resn = resv gt vh
    echo "search $&vo: dir $&dirb, code $&code, res $&resn"
.include benches/ctrl_rule.inc
    let dirb = 1 - dirb
  end
  let fc[cs] = code
  let cs = cs + 1
end

* ============ the best code about each frozen code, CAL_DONE high, no offset ============
* In each direction, from each frozen code (benches/climb.inc)
alter vcd dc = $&vddc
alter vrof dc = 0
let d = 0
while d < 2
  let vpre = 3.0 - 6.0*d
  alter vpre dc = $&vpre
  let s = 0
  while s < 2
    let cur = fc[s]
.include benches/climb.inc
    let s = s + 1
  end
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
  let n_codes_p = n_codes_p + (rat[k] ge 0)
  let n_codes_n = n_codes_n + (rat[64 + k] ge 0)
  let k = k + 1
end
echo "best_ratio_p = $&best_ratio_p"
echo "best_code_p = $&best_code_p"
echo "best_ratio_n = $&best_ratio_n"
echo "best_code_n = $&best_code_n"
echo "n_codes_p = $&n_codes_p"
echo "n_codes_n = $&n_codes_n"
let cs = 0
while cs < 2
  let code = fc[cs]
  let lp = best_ratio_p - rat[code]
  let ln = best_ratio_n - rat[64 + code]
  let lo = lp*(lp ge ln) + ln*(ln gt lp)
  if cs = 0
    echo "code_offp = $&code"
    echo "loss_offp = $&lo"
  else
    echo "code_offn = $&code"
    echo "loss_offn = $&lo"
  end
  let cs = cs + 1
end
let pts_mean = ptssum/nflip
echo "pts_max = $&ptsmax"
echo "pts_mean = $&pts_mean"
echo "pts_total = $&ptssum"
echo "n_flips_run = $&nflip"
.endc
.end
