* sweep: the 64 codes of the flip path as single-flip transients, both directions, and the search
* kimflip specification, section 5 (row 4), section 6 (ratings); kimflip architecture,
* sections 4 to 6 (bench sweep); design review R3 (clamps, VHIGH current), R6 (LX settling),
* S2 and T1 (the search with the residue comparator's offset at its 3-sigma limits, the
* strobe-to-opening bias).
*
* The whole flip path on transistors: kf_bridge (FWD tied low: S_OUT open during a flip),
* kf_flipsw, kf_residue, kf_oneshot with its bias from kf_ref, and the glue gate
* FLIP_G = FLIP and not KILL (sky130_fd_sc_hd__and2b_1, KILL low). Each run starts from .ic:
* the specification's CP = 10 nF at VBF = +3.0 V (direction p, as from state A) or -3.0 V
* (direction n, state B), no inductor current, no piezo current; the inductor (47 uH,
* 3.4 ohm, off core) runs from VHAR_P to LX; VRECT held at 3.0 V by a source behind 10 ohm
* with 1 uF; VHIGH and VDD through 10 ohm. TRIG rises 0.2 us into the run (10 ns edges,
* through 1 kohm); D5..D0 and CAL_DONE are DC levels through 1 kohm. VROF, in series with the
* residue comparator's LX input, forces its offset: RES = 1 once V(LX) - V(VHAR_N) > voff.
* Each run lasts until 1.0 us after FLIP falls (the opening's leftover current has left the
* inductor through the clamps). Gear, step limit tmx (200 ns): about 400 time points a flip,
* set by the step control, not the limit; at code 47, tt, 50 ns, 200 ns and 1 us limits read
* flip ratios of 0.8580, 0.8573 and 0.8578 and the same RES
* (doc/notes/residue-trapezoidal-decision.rst).
*
* Part 1, the sweep: the 64 codes with CAL_DONE high, both directions.
* Part 2, the search, with kf_ctrl's rule (rtl/kf_ctrl.sv): DELAY starts at 100000 with
*   CAL_DONE low; each flip decides the bit under test, MSB first: early (the switch current
*   still in the flip's direction at FLIP's fall, early = RES xor dir, dir = 0 from VBF > 0)
*   keeps the bit, late clears it, and the next lower bit is set; six decisions freeze the
*   code. The flips alternate in direction (p, n, p, ...), as successive crossings do. Then
*   one flip each way at the frozen code with CAL_DONE high. The search runs three times:
*   with no forced offset, with the residue comparator's offset at its +3-sigma limit and at
*   its -3-sigma limit. The offset depends on the input common mode at the strobe (about
*   2.6 V at the end of a flip from +3 V, 0 V from -3 V: benches/resoff.sp), so voff is
*   +-roff_p on the flips of direction p and +-roff_n on those of direction n, with the same
*   sign in one search (the two offsets of a mismatch sample share their sign).
*
* Printed (p, n: direction; C: code):
*   ratio_p_cC, ratio_n_cC   |VBF 1 us after FLIP falls| / |VBF before the flip|, CAL_DONE high
*   res_p_cC, res_n_cC       RES after the strobe (1: V(LX) > V(VHAR_N) at FLIP's fall)
*   w_ns_cC                  FLIP's width (VDD/2 to VDD/2), direction p
*   best_ratio_p, best_code_p, best_ratio_n, best_code_n, best_ratio (both directions)
*   flips                    flips from the start of the search to the frozen code (row
*                            search_flips)
*   code, ratio_frozen_p, ratio_frozen_n   the frozen code and its ratios (CAL_DONE high)
*   loss                     the larger of best_ratio_p - ratio_frozen_p and
*                            best_ratio_n - ratio_frozen_n (row search_loss)
*   code_offp, loss_offp, code_offn, loss_offn   the same with the offset at +3 and -3 sigma
*                            (the ratios of those codes from part 1: VROF carries no current)
*   t_open_ns_p, t_open_ns_n  FLIP's fall to the switches' opening (G - S through 1 V) at
*                            the best code; step_ns, the width step from the best code to the
*                            next; bias_codes_p, bias_codes_n = t_open_ns / step_ns
*   pts_max, pts_mean        time points of a flip (budget 300); pts_total
*   at codes 0 and 32, both directions (suffix _p_c0, _n_c0, _p_c32, _n_c32):
*     clamp_share      share of the inductor's charge in the 1 us after the opening that does
*                      not pass the switch path (M1's drain, on its 0.2 ohm wiring) nor the
*                      snubber (about 3.5 kohm): the clamps' share (>= 0.95 wanted)
*     ivhigh_peak_ma   largest current into the macro's VHIGH pin after the opening (< 1 mA)
*     vmin_vhar_p, vmin_vhar_n, vmin_lx   lowest node voltages of the run (>= -0.7 V)
*     lx_settle_us     opening to LX within 0.1 V of VHAR_P for good (<= 1 us)
*   the device ratings of every run: "rating:" lines (build/ratings/sweep_meas.inc, made by
*   `make ratings`), which scripts/ratings.py turns into v_gate_max and v_drain_max
* Deck parameters: roff_p, roff_n (the residue comparator's 3-sigma offsets, 6.3 mV at
* 2.5 V in for flips from +3 V and 15.1 mV at 0 V in for those from -3 V: the largest of the
* three corners, ff_hot, from the resoff bench, 30 samples a corner, with the cell's tail
* reset device at W 10 um; with W 20 um the CI bench resoff reads 6.6 and 16.1 mV, 3 sigma
* about the mean; the plan's budget is 5 mV), tmx.
* The search's rule is kf_ctrl's: keep both equal when either changes.

.param roff_p = 6.3m
.param roff_n = 15.1m
.param vp0 = 3.0
.param vn0 = 0.0
.param ttr = 0.2u
.param tmx = 200n
.csparam tmx = {tmx}
.csparam roff_p = {roff_p}
.csparam roff_n = {roff_n}
.csparam vhalf = {vdd/2}
.csparam vddc = {vdd}

* ---- harvester capacitance and parallel loss, no piezo current
CP VHAR_P VHAR_N 10n
RP VHAR_P VHAR_N 1meg
* ---- inductor off core: 47 uH with 3.4 ohm (Q 20 at 232 kHz)
L1 VHAR_P LXL 47u ic=0
RL LXL LX 3.4
* ---- rectifier node held at 3.0 V
VREC VRS 0 3.0
RREC VRS VRECT 10
CREC VRECT 0 1u
* ---- supplies through source resistance; VIVH reads the current into the macro's VHIGH
VVH VHS 0 {vhigh}
RVH VHS VHB 10
CVH VHB 0 100n
VIVH VHB VHIGH 0
VVD VDS 0 {vdd}
RVD VDS VDD 10
CVD VDD 0 10n
* ---- trigger, code and CAL_DONE
VTR TRS 0 pulse(0 {vdd} {ttr} 10n 10n 0.5u 100u)
RTR TRS TRIG 1k
* (each set by alter from the control section, without reloading the circuit)
VC0 DS0 0 0
VC1 DS1 0 0
VC2 DS2 0 0
VC3 DS3 0 0
VC4 DS4 0 0
VC5 DS5 0 {vdd}
VCD DSC 0 {vdd}
RC0 DS0 D0 1k
RC1 DS1 D1 1k
RC2 DS2 D2 1k
RC3 DS3 D3 1k
RC4 DS4 D4 1k
RC5 DS5 D5 1k
RCD DSC CALD 1k

* ---- the flip path
XRF IBZ IBOS READY POR_N VHIGH VDD 0 kf_ref
* IBZ goes to the zero-crossing comparators' bias diode (kf_zcd's XMB, W/L = 2/8)
XPZ IBZ IBZ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XOS TRIG D0 D1 D2 D3 D4 D5 CALD FLIP IBOS VDD 0 kf_oneshot
XG3 KILL FLIP 0 0 VDD VDD FLIP_G sky130_fd_sc_hd__and2b_1
VKILL KILL 0 0
XBR VHAR_P VHAR_N VRECT 0 VDD 0 kf_bridge
XFS FLIP_G LX VHAR_P VHAR_N VRECT VHIGH VDD 0 kf_flipsw
* the residue comparator's offset, forced in series with its LX input (set by alter)
VROF LX LXR 0
XRS FLIP LXR VHAR_N RES VHIGH VDD 0 kf_residue
* estimated wire loads between blocks, as in the top level
CW3 FLIP 0 15f
CW4 FLIP_G 0 10f
CW5 RES 0 10f

.ic v(VHAR_P)={vp0} v(VHAR_N)={vn0} v(LX)={vp0} v(LXL)={vp0} v(VRECT)=3.0
.ic v(xrs.qb)={vdd} v(res)=0
* the one-shot idle and armed; the reference's running state (not its zero-current one nor
* the kit resistor's false one)
.nodeset v(xos.q)=0 v(xos.a)={vdd}
* the one-shot's compare level LEV at VSS between pulses (its kit xhigh_po resistor otherwise
* gave a false operating point of -1895 V at ff_hot, code 5: a 106 ns pulse)
.nodeset v(xos.lev)=0
.nodeset v(xrf.G)=0.66 v(xrf.PG)={vhigh-1.1} v(xrf.S)=0.06 v(xrf.X)={vhigh} v(ibos)=0.7

* Gear integration, as in the whole-macro benches: under the configuration's trapezoidal rule
* the step ran over the residue comparator's decision and RES read late at +115 mV of input
* (doc/notes/residue-trapezoidal-decision.rst)
.options method=gear

.control
save v(vhar_p) v(vhar_n) v(lx) v(flip) v(res) v(vdd) v(xfs.g) v(xfs.s) v(xfs.lxi) v(xfs.sn)
save i(l1) i(vivh)
.include build/ratings/sweep_save.inc
* every vector that lives across a transient is made here, before the first one: a vector
* made later belongs to that transient's plot and is gone after the next
let vh = vhalf
let code = 0
let dir = 0
let k = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let tend = 0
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
let offs = vector(3)
let vop = 0
let cs = 0
let vo = 0
let under = 0
let flips = 0
let rf = vector(2)
let ratio_frozen_p = 0
let ratio_frozen_n = 0
let lp = 0
let ln = 0
let loss = 0
let lo = 0
let pts_mean = 0
let ratp = vector(64)
let ratn = vector(64)
let wid = vector(64)
let topp = vector(64)
let topn = vector(64)
let ptsmax = 0
let ptssum = 0
let nflip = 0
* the width bound of the next run: W(code) = W(63)*13/(76 - code) (kf_oneshot), from the
* last width measured; 1.6 us before any
let wnext = 1.6u
* A direction is a circuit state (.ic): alterparam and reset once per direction. Code,
* CAL_DONE and the offset are source values, set by alter before each flip: the circuit is
* not reloaded (a reload costs about 2 CPU s).

* ============ part 1: the sweep, CAL_DONE high ============
let dir = 0
while dir < 2
  if dir = 0
    alterparam vp0 = 3.0
    alterparam vn0 = 0.0
    set dn = p_c
  else
    alterparam vp0 = 0.0
    alterparam vn0 = 3.0
    set dn = n_c
  end
  reset
  alter vcd dc = $&vddc
  alter vrof dc = 0
  let code = 0
  while code < 64
    let b0 = vddc*(code - 2*floor(code/2))
    let b1 = vddc*(floor(code/2) - 2*floor(code/4))
    let b2 = vddc*(floor(code/4) - 2*floor(code/8))
    let b3 = vddc*(floor(code/8) - 2*floor(code/16))
    let b4 = vddc*(floor(code/16) - 2*floor(code/32))
    let b5 = vddc*floor(code/32)
    alter vc0 dc = $&b0
    alter vc1 dc = $&b1
    alter vc2 dc = $&b2
    alter vc3 dc = $&b3
    alter vc4 dc = $&b4
    alter vc5 dc = $&b5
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
    meas tran vbf0 find vbf at=0.1u
    meas tran vbf1 find vbf at=$&ta
    let ratio = abs(vbf1)/abs(vbf0)
    meas tran resv find v(res) at=$&ta
    let resn = resv gt vh
    meas tran topen when vgsw=1.0 fall=1 from=$&tf
    let w = tf - tr
    echo "ratio_$dn$&code = $&ratio"
    echo "res_$dn$&code = $&resn"
    if dir = 0
      let ratp[code] = ratio
      let wid[code] = w
      let topp[code] = topen - tf
      let wns = w*1e9
      echo "w_ns_c$&code = $&wns"
      if code lt 63
        let wnext = w*(76 - code)/(75 - code)
      end
    else
      let ratn[code] = ratio
      let topn[code] = topen - tf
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

* ============ part 2: the search (kf_ctrl's rule), with no offset, +3 sigma, -3 sigma ============
let offs[0] = 0
let offs[1] = 1
let offs[2] = -1
let cs = 0
while cs < 3
  let vo = offs[cs]
  let code = 32
  let under = 32
  let flips = 0
  let dir = 0
  while under ge 1
    if dir = 0
      alterparam vp0 = 3.0
      alterparam vn0 = 0.0
    else
      alterparam vp0 = 0.0
      alterparam vn0 = 3.0
    end
    reset
    alter vcd dc = 0
    let vop = vo*(roff_p*(dir eq 0) + roff_n*(dir eq 1))
    alter vrof dc = $&vop
    let b0 = vddc*(code - 2*floor(code/2))
    let b1 = vddc*(floor(code/2) - 2*floor(code/4))
    let b2 = vddc*(floor(code/4) - 2*floor(code/8))
    let b3 = vddc*(floor(code/8) - 2*floor(code/16))
    let b4 = vddc*(floor(code/16) - 2*floor(code/32))
    let b5 = vddc*floor(code/32)
    alter vc0 dc = $&b0
    alter vc1 dc = $&b1
    alter vc2 dc = $&b2
    alter vc3 dc = $&b3
    alter vc4 dc = $&b4
    alter vc5 dc = $&b5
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
    * early = RES xor dir; late clears the bit under test; the next lower bit is set
    let early = (resn + dir) eq 1
    let flips = flips + 1
    echo "search $&cs: flip $&flips, dir $&dir, code $&code, res $&resn, early $&early"
    if early = 0
      let code = code - under
    end
    let under = floor(under/2)
    let code = code + under
    let dir = 1 - dir
  end
  if cs = 0
    echo "flips = $&flips"
    echo "code = $&code"
    * one flip each way at the frozen code, CAL_DONE high
    let b0 = vddc*(code - 2*floor(code/2))
    let b1 = vddc*(floor(code/2) - 2*floor(code/4))
    let b2 = vddc*(floor(code/4) - 2*floor(code/8))
    let b3 = vddc*(floor(code/8) - 2*floor(code/16))
    let b4 = vddc*(floor(code/16) - 2*floor(code/32))
    let b5 = vddc*floor(code/32)
    let dir = 0
    while dir < 2
      if dir = 0
        alterparam vp0 = 3.0
        alterparam vn0 = 0.0
      else
        alterparam vp0 = 0.0
        alterparam vn0 = 3.0
      end
      reset
      alter vcd dc = $&vddc
      alter vrof dc = 0
      alter vc0 dc = $&b0
      alter vc1 dc = $&b1
      alter vc2 dc = $&b2
      alter vc3 dc = $&b3
      alter vc4 dc = $&b4
      alter vc5 dc = $&b5
      let tend = 0.2u + 1.25*wid[code] + 1.3u
      tran 10n $&tend 0 $&tmx
      let npts = length(time)
      let ptssum = ptssum + npts
      let nflip = nflip + 1
      let ptsmax = ptsmax*(ptsmax ge npts) + npts*(npts gt ptsmax)
      let vbf = v(vhar_p) - v(vhar_n)
      meas tran tf when v(flip)=$&vh fall=1
      let ta = tf + 1.0u
      meas tran vbf0 find vbf at=0.1u
      meas tran vbf1 find vbf at=$&ta
      let rf[dir] = abs(vbf1)/abs(vbf0)
      let dir = dir + 1
    end
    let ratio_frozen_p = rf[0]
    let ratio_frozen_n = rf[1]
    let lp = best_ratio_p - ratio_frozen_p
    let ln = best_ratio_n - ratio_frozen_n
    let loss = lp*(lp ge ln) + ln*(ln gt lp)
    echo "ratio_frozen_p = $&ratio_frozen_p"
    echo "ratio_frozen_n = $&ratio_frozen_n"
    echo "loss = $&loss"
  else
    let lp = best_ratio_p - ratp[code]
    let ln = best_ratio_n - ratn[code]
    let lo = lp*(lp ge ln) + ln*(ln gt lp)
    if cs = 1
      echo "code_offp = $&code"
      echo "loss_offp = $&lo"
    else
      echo "code_offn = $&code"
      echo "loss_offn = $&lo"
    end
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
