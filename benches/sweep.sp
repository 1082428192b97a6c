* sweep

.param tmx = 200n
.csparam tmx = {tmx}
.csparam vhalf = {vdd/2}
.csparam vddc = {vdd}

.include benches/flippath.inc

.control
save v(vhar_p) v(vhar_n) v(lx) v(flip) v(res) v(vdd) v(xfs.g) v(xfs.s) v(xfs.lxi) v(xfs.sn)
save i(l1) i(vivh)
.include build/ratings/sweep_save.inc
* every vector that lives across a transient is made here, before the first one: a vector
* made later belongs to that transient's plot and is gone after the next
let vh = vhalf
let code = 0
let under = 0
let dir = 0
let dirb = 0
let resn = 0
let early = 0
let k = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let tend = 0
let vpre = 0
let best_ratio_p = 0
let best_ratio_n = 0
let best_code_p = 0
let best_code_n = 0
let best_ratio = 0
let cb = 0
let step_ns = 0
let t_open_ns_p = 0
let t_open_ns_n = 0
let bias_codes_p = 0
let bias_codes_n = 0
let flips = 0
let ratio_frozen_p = 0
let ratio_frozen_n = 0
let lp = 0
let ln = 0
let loss = 0
let pts_mean = 0
let sa = 0
let flipsv = vector(2)
let lossv = vector(2)
let ratp = vector(64)
let ratn = vector(64)
let wid = vector(64)
let topp = vector(64)
let topn = vector(64)
let cmp = vector(64)
let cmn = vector(64)
let ptsmax = 0
let ptssum = 0
let nflip = 0
* the width bound of the next run: W(code) = W(63)*13/(76 - code) (kf_oneshot), from the
* last width measured; 1.6 us before any
let wnext = 1.6u

* ============ part 1: the 64 codes, CAL_DONE high, both directions ============
alter vcd dc = $&vddc
alter vrof dc = 0
let dir = 0
while dir < 2
  if dir = 0
    let vpre = 3.0
    set dn = p_c
  else
    let vpre = -3.0
    set dn = n_c
  end
  alter vpre dc = $&vpre
  let code = 0
  while code < 64
.include benches/flipcode.inc
    if dir = 1
      let wnext = wid[code]
    end
    let tend = 0.2u + 1.25*wnext + 1.3u
    tran 10n $&tend 0 $&tmx
    let npts = length(time)
    let ptssum = ptssum + npts
    let nflip = nflip + 1
    let ptsmax = ptsmax*(ptsmax ge npts) + npts*(npts gt ptsmax)
    let vbf = v(vhar_p) - v(vhar_n)
    let vgsw = v(xfs.g) - v(xfs.s)
    meas tran tr when v(flip)=$&vh rise=1
    meas tran tf when v(flip)=$&vh fall=1
    let ta = tf + 1.0u
    if ta gt tend
      echo "sweep: FLIP fell at $&tf s, less than 1 us before the run's end $&tend s"
      quit 1
    end
    meas tran vbf0 find vbf at=0.19u
    meas tran vbf1 find vbf at=$&ta
    let ratio = abs(vbf1)/abs(vbf0)
    meas tran resv find v(res) at=$&ta
    let resn = resv gt vh
    meas tran topen when vgsw=1.0 fall=1 from=$&tf
    * the residue comparator's inputs at the strobe, while the switches still conduct
    meas tran vlx_s find v(lx) at=$&tf
    meas tran vhn_s find v(vhar_n) at=$&tf
    let cm = (vlx_s + vhn_s)/2
    let w = tf - tr
    echo "ratio_$dn$&code = $&ratio"
    echo "res_$dn$&code = $&resn"
    echo "cm_v_$dn$&code = $&cm"
    if dir = 0
      let ratp[code] = ratio
      let wid[code] = w
      let topp[code] = topen - tf
      let cmp[code] = cm
      let wns = w*1e9
      echo "w_ns_c$&code = $&wns"
      if code lt 63
        let wnext = w*(76 - code)/(75 - code)
      end
    else
      let ratn[code] = ratio
      let topn[code] = topen - tf
      let cmn[code] = cm
    end
    let isc = (code eq 0) + (code eq 32)
    if isc gt 0
      let t1 = topen + 1u
      * charge of the inductor, of the switch path (M1's drain, on its 0.2 ohm wiring) and
      * of the snubber (about 3.5 kohm) in the 1 us after the opening
      let ial = abs(i(l1))
      let isw = abs(v(lx) - v(xfs.lxi))/0.2
      let isn = abs(v(lx) - v(xfs.sn))/3.5k
      meas tran ql integ ial from=$&topen to=$&t1
      meas tran qsw integ isw from=$&topen to=$&t1
      meas tran qsn integ isn from=$&topen to=$&t1
      let share = (ql - qsw - qsn)/ql
      let ivh = -i(vivh)
      meas tran ivhpk max ivh from=$&topen to=$&tend
      let ivhpk_ma = ivhpk*1e3
      let vminp = vecmin(v(vhar_p))
      let vminn = vecmin(v(vhar_n))
      let vminl = vecmin(v(lx))
      let dlx = abs(v(lx) - v(vhar_p))
      meas tran tls when dlx=0.1 fall=last
      let settle = (tls - topen)*1e6
      echo "clamp_share_$dn$&code = $&share"
      echo "ivhigh_peak_ma_$dn$&code = $&ivhpk_ma"
      echo "vmin_vhar_p_$dn$&code = $&vminp"
      echo "vmin_vhar_n_$dn$&code = $&vminn"
      echo "vmin_lx_$dn$&code = $&vminl"
      echo "lx_settle_us_$dn$&code = $&settle"
    end
.include build/ratings/sweep_meas.inc
    let code = code + 1
  end
  let dir = dir + 1
end
let best_ratio_p = vecmax(ratp)
let best_ratio_n = vecmax(ratn)
let k = 0
while k < 64
  if ratp[k] ge best_ratio_p
    let best_code_p = k
  end
  if ratn[k] ge best_ratio_n
    let best_code_n = k
  end
  let k = k + 1
end
let best_ratio = best_ratio_p*(best_ratio_p ge best_ratio_n) + best_ratio_n*(best_ratio_n gt best_ratio_p)
echo "best_ratio_p = $&best_ratio_p"
echo "best_code_p = $&best_code_p"
echo "best_ratio_n = $&best_ratio_n"
echo "best_code_n = $&best_code_n"
echo "best_ratio = $&best_ratio"
* the residue comparator's input common mode at the strobe over the 64 codes
let cm_min_p_v = vecmin(cmp)
let cm_max_p_v = vecmax(cmp)
let cm_min_n_v = vecmin(cmn)
let cm_max_n_v = vecmax(cmn)
let cm_min_v = cm_min_p_v*(cm_min_p_v le cm_min_n_v) + cm_min_n_v*(cm_min_n_v lt cm_min_p_v)
let cm_max_v = cm_max_p_v*(cm_max_p_v ge cm_max_n_v) + cm_max_n_v*(cm_max_n_v gt cm_max_p_v)
echo "cm_min_p_v = $&cm_min_p_v"
echo "cm_max_p_v = $&cm_max_p_v"
echo "cm_min_n_v = $&cm_min_n_v"
echo "cm_max_n_v = $&cm_max_n_v"
echo "cm_min_v = $&cm_min_v"
echo "cm_max_v = $&cm_max_v"
* the strobe-to-opening bias at the optimum, in ns and in codes of the width step there
let cb = best_code_p
if cb gt 62
  let cb = 62
end
let step_ns = (wid[cb + 1] - wid[cb])*1e9
let t_open_ns_p = topp[best_code_p]*1e9
let t_open_ns_n = topn[best_code_n]*1e9
let bias_codes_p = t_open_ns_p/step_ns
let bias_codes_n = t_open_ns_n/step_ns
echo "step_ns = $&step_ns"
echo "t_open_ns_p = $&t_open_ns_p"
echo "t_open_ns_n = $&t_open_ns_n"
echo "bias_codes_p = $&bias_codes_p"
echo "bias_codes_n = $&bias_codes_n"

* ============ part 2: the search, CAL_DONE low, flips alternating in direction ============
* twice: from state A first (flips p, n, p, ...: sa = 0) and from state B first (sa = 1); the
* phase of the harvester at reset sets which comes first, so the worse of the two is judged
alter vcd dc = 0
let sa = 0
while sa < 2
  let code = 32
  let under = 32
  let flips = 0
  let dirb = sa
  while under ge 1
    let vpre = 3.0 - 6.0*dirb
    alter vpre dc = $&vpre
.include benches/flipcode.inc
    let tend = 0.2u + 1.25*wid[code] + 1.3u
    tran 10n $&tend 0 $&tmx
    let npts = length(time)
    let ptssum = ptssum + npts
    let nflip = nflip + 1
    let ptsmax = ptsmax*(ptsmax ge npts) + npts*(npts gt ptsmax)
    meas tran tf when v(flip)=$&vh fall=1
    let ta = tf + 1.0u
    meas tran resv find v(res) at=$&ta
    let resn = resv gt vh
    let flips = flips + 1
    echo "search from $&sa: flip $&flips, dir $&dirb, code $&code, res $&resn"
.include benches/ctrl_rule.inc
    let dirb = 1 - dirb
  end
  * the frozen code's flips with CAL_DONE high are part 1's flips at that code
  let ratio_frozen_p = ratp[code]
  let ratio_frozen_n = ratn[code]
  let lp = best_ratio_p - ratio_frozen_p
  let ln = best_ratio_n - ratio_frozen_n
  let loss = lp*(lp ge ln) + ln*(ln gt lp)
  let flipsv[sa] = flips
  let lossv[sa] = loss
  if sa = 0
    echo "flips_a = $&flips"
    echo "code_a = $&code"
    echo "ratio_frozen_p_a = $&ratio_frozen_p"
    echo "ratio_frozen_n_a = $&ratio_frozen_n"
    echo "loss_a = $&loss"
  else
    echo "flips_b = $&flips"
    echo "code_b = $&code"
    echo "ratio_frozen_p_b = $&ratio_frozen_p"
    echo "ratio_frozen_n_b = $&ratio_frozen_n"
    echo "loss_b = $&loss"
  end
  let sa = sa + 1
end
* the rows judge the worse start
let flips = vecmax(flipsv)
let loss = vecmax(lossv)
echo "flips = $&flips"
echo "loss = $&loss"
let pts_mean = ptssum/nflip
echo "pts_max = $&ptsmax"
echo "pts_mean = $&pts_mean"
echo "pts_total = $&ptssum"
echo "n_flips_run = $&nflip"
.endc
.end
