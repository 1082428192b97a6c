* sweep: the 64 codes of the flip path as single-flip transients, both directions
* kimflip architecture, section 6 (bench sweep); design review R3 (clamps, VHIGH current),
* R6 (LX settling).
*
* The whole flip path on transistors: kf_bridge (FWD tied low: S_OUT open during a flip),
* kf_flipsw, kf_residue, kf_oneshot with its bias from kf_ref, and the glue gate
* FLIP_G = FLIP and not KILL (sky130_fd_sc_hd__and2b_1, KILL low). Each run starts from .ic:
* the specification's CP = 10 nF at VBF = +3.0 V or -3.0 V, no inductor current, no piezo
* current; the inductor (47 uH, 3.4 ohm, off core) runs from VHAR_P to LX; VRECT held at
* 3.0 V by a source behind 10 ohm with 1 uF; VHIGH and VDD through 10 ohm. TRIG rises 0.5 us
* into the run (10 ns edges, through 1 kohm); D5..D0 are DC levels through 1 kohm.
*
* Printed per run (dir p = from VBF = +3 V, n = from -3 V; c = code):
*   ratio_p_cC, ratio_n_cC   |VBF after| / |VBF before|
*   res_p_cC, res_n_cC       the residue comparator's decision (RES, 1 = early opening when
*                            the switch current still flows from LX to VHAR_N)
* and at codes 0 and 32, both directions (suffix _p_c0, _n_c0, _p_c32, _n_c32):
*   clamp_share   share of the inductor's charge in the 1 us after the opening that does
*                 not pass the switch's path (M1's drain, read on its wiring resistor) nor
*                 the snubber: the clamps' share (>= 0.95 wanted)
*   ivhigh_peak_ma  largest current into the macro's VHIGH pin after the opening (< 1 mA)
*   vmin_vhar_p, vmin_vhar_n, vmin_lx   lowest node voltages of the run (>= -0.7 V)
*   lx_settle_us  opening to LX within 0.1 V of VHAR_P for good (<= 1 us)
* and over the sweep: best_ratio with best_code and best_dir (1 = p, -1 = n), and
* best_ratio_p/best_code_p, best_ratio_n/best_code_n.

.param d0 = 0
.param d1 = 0
.param d2 = 0
.param d3 = 0
.param d4 = 0
.param d5 = 1
.param vp0 = 3.0
.param vn0 = 0.0
.param ttr = 0.5u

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
* ---- trigger and code
VTR TRS 0 pulse(0 {vdd} {ttr} 10n 10n 0.5u 100u)
RTR TRS TRIG 1k
VC0 DS0 0 {d0*vdd}
VC1 DS1 0 {d1*vdd}
VC2 DS2 0 {d2*vdd}
VC3 DS3 0 {d3*vdd}
VC4 DS4 0 {d4*vdd}
VC5 DS5 0 {d5*vdd}
RC0 DS0 D0 1k
RC1 DS1 D1 1k
RC2 DS2 D2 1k
RC3 DS3 D3 1k
RC4 DS4 D4 1k
RC5 DS5 D5 1k

* ---- the flip path
XRF IBZ IBOS READY POR_N VHIGH VDD 0 kf_ref
* IBZ goes to the zero-crossing comparators' input diode (a PMOS diode, W/L = 1/20)
XPZ IBZ IBZ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XOS TRIG D0 D1 D2 D3 D4 D5 CALD FLIP IBOS VDD 0 kf_oneshot
XG3 KILL FLIP 0 0 VDD VDD FLIP_G sky130_fd_sc_hd__and2b_1
VKILL KILL 0 0
XBR VHAR_P VHAR_N VRECT 0 VDD 0 kf_bridge
XFS FLIP_G LX VHAR_P VHAR_N VRECT VHIGH VDD 0 kf_flipsw
XRS FLIP LX VHAR_N RES VHIGH VDD 0 kf_residue
* estimated wire loads between blocks, as in the top level
CW3 FLIP 0 15f
CW4 FLIP_G 0 10f
CW5 RES 0 10f

.ic v(VHAR_P)={vp0} v(VHAR_N)={vn0} v(LX)={vp0} v(LXL)={vp0} v(VRECT)=3.0
.ic v(xfs.n2)={vhigh} v(xfs.n1)=0 v(xrs.qb)={vdd} v(res)=0
* the reference's running state (not its zero-current one nor the kit resistor's false one)
.nodeset v(xrf.G)=0.66 v(xrf.PG)={vhigh-1.1} v(xrf.S)=0.06 v(xrf.X)={vhigh} v(ibos)=0.7

* Gear integration: with the trapezoidal rule the LX / VHAR_N cluster rings numerically once
* it reaches VRECT and the run stalls (as in the flip bench)
.options method=gear

.control
let best = 0
let bestc = -1
let bestd = 0
let bestp = 0
let bestcp = -1
let bestn = 0
let bestcn = -1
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
  let code = 0
  while code < 64
    let b0 = code - 2*floor(code/2)
    let b1 = floor(code/2) - 2*floor(code/4)
    let b2 = floor(code/4) - 2*floor(code/8)
    let b3 = floor(code/8) - 2*floor(code/16)
    let b4 = floor(code/16) - 2*floor(code/32)
    let b5 = floor(code/32)
    alterparam d0 = $&b0
    alterparam d1 = $&b1
    alterparam d2 = $&b2
    alterparam d3 = $&b3
    alterparam d4 = $&b4
    alterparam d5 = $&b5
    reset
    * the widest pulse is about 5 us (kf_oneshot at code 63), then 1.5 us of settling
    let tend = 0.5u + 0.85u*5.2*1.45/(1 + 4.2*(63 - code)/63) + 1.5u
    tran 10n $&tend
    let vbf = v(vhar_p) - v(vhar_n)
    let vgsw = v(xfs.g) - v(xfs.s)
    let vbf0 = 0
    let vbf1 = 0
    let resv = 0
    let topen = 0
    meas tran vbf0 find vbf at=0.4u
    meas tran vbf1 find vbf at=$&tend
    let ratio = abs(vbf1)/abs(vbf0)
    meas tran resv find v(res) at=$&tend
    let resn = floor(resv/v(vdd)[0] + 0.5)
    echo "ratio_$dn$&code = $&ratio"
    echo "res_$dn$&code = $&resn"
    if dir = 0
      if ratio gt bestp
        let bestp = ratio
        let bestcp = code
      end
    else
      if ratio gt bestn
        let bestn = ratio
        let bestcn = code
      end
    end
    if ratio gt best
      let best = ratio
      let bestc = code
      let bestd = 1 - 2*dir
    end
    let isc = (code eq 0) + (code eq 32)
    if isc gt 0
      * the opening: G-S falls through 1 V after the flip pulse (TRIG at 0.5 us, the pulse at
      * least 0.7 us long)
      let tt0 = 0.8u
      meas tran topen when vgsw=1.0 fall=1 from=$&tt0
      let t1 = topen + 1u
      * charge of the inductor, of the switch path (M1's drain, on its 0.2 ohm wiring) and
      * of the snubber (3.5 kohm) in the 1 us after the opening
      let ial = abs(i(l1))
      let isw = abs(v(lx) - v(xfs.lxi))/0.2
      let isn = abs(v(lx) - v(xfs.sn))/3.5k
      let ql = 0
      let qsw = 0
      let qsn = 0
      meas tran ql integ ial from=$&topen to=$&t1
      meas tran qsw integ isw from=$&topen to=$&t1
      meas tran qsn integ isn from=$&topen to=$&t1
      let share = (ql - qsw - qsn)/ql
      let ivh = -i(vivh)
      let ivhpk = 0
      meas tran ivhpk max ivh from=$&topen to=$&tend
      let ivhpk_ma = ivhpk*1e3
      let vminp = vecmin(v(vhar_p))
      let vminn = vecmin(v(vhar_n))
      let vminl = vecmin(v(lx))
      let dlx = abs(v(lx) - v(vhar_p))
      let tls = 0
      meas tran tls when dlx=0.1 fall=last
      let settle = (tls - topen)*1e6
      echo "clamp_share_$dn$&code = $&share"
      echo "ivhigh_peak_ma_$dn$&code = $&ivhpk_ma"
      echo "vmin_vhar_p_$dn$&code = $&vminp"
      echo "vmin_vhar_n_$dn$&code = $&vminn"
      echo "vmin_lx_$dn$&code = $&vminl"
      echo "lx_settle_us_$dn$&code = $&settle"
    end
    * ================================================================================
    * RESERVED: rating figures of each run (v_gate_max, v_drain_max over all devices)
    * are added here by the ratings work; keep this marker.
    * ================================================================================
    let code = code + 1
  end
  let dir = dir + 1
end
echo "best_ratio = $&best"
echo "best_code = $&bestc"
echo "best_dir = $&bestd"
echo "best_ratio_p = $&bestp"
echo "best_code_p = $&bestcp"
echo "best_ratio_n = $&bestn"
echo "best_code_n = $&bestcn"
* ==================================================================================
* RESERVED: the search part (the calibration from reset with kf_ctrl; figures flips and
* loss = best ratio of this sweep less the frozen code's ratio) and the sweep's rating
* figures (v_gate_max, v_drain_max) are added below this line by their owners.
* ==================================================================================
.endc
.end
