* tswap: the search at one end of the temperature range, the frozen code's flip at the other
* kimflip specification, sections 1 and 5 (row 3 over 0-70 C); kimflip architecture, section 5
* (temperature after the freeze); design review S1.
*
* The flip path of benches/sweep.sp (kf_bridge with FWD low, kf_flipsw, kf_residue,
* kf_oneshot with its bias from kf_ref, the glue gate FLIP_G), single flips from .ic
* (VBF = +3.0 V, direction p, or -3.0 V, direction n; no inductor or piezo current), TRIG
* 0.2 us into each run, each run until 1.0 us after FLIP falls; Gear, step limit tmx (200 ns)
* (doc/notes/residue-trapezoidal-decision.rst).
* The search is kf_ctrl's rule (rtl/kf_ctrl.sv), as in benches/sweep.sp: DELAY from 100000
* with CAL_DONE low, one decision a flip MSB first, early (RES xor dir, dir = 0 from
* VBF > 0) keeps the bit under test, late clears it, the next lower bit is set; six decisions
* freeze the code; the flips alternate p, n, p, ... Then the frozen code's flip with CAL_DONE
* high, both directions, at the search's temperature and at the other end.
* The temperature is set by `option temp` after each reset (a reset reloads the deck's own
* .temp); kf_rxhigh's temperature law reads `temper` at run time, so the one-shot's
* resistor, the kit devices and the reference all follow it.
*
* Printed (A, B: 0 or 70 C):
*   code_A              the code frozen by the search at A C
*   ratio_AtoB          the smaller of the two directions' flip ratios (|VBF 1 us after FLIP
*                       falls| / |VBF before|) at B C with the code frozen at A C:
*                       ratio_0to70 and ratio_70to0 are the rows, ratio_0to0 and ratio_70to70
*                       the same code at its own temperature
*   w_ns_AatB           FLIP's width of the code frozen at A, at B C (direction p)
*   pts_max, pts_mean   time points of a flip (budget 300)
* and, as words, the share that kf_rxhigh's restored temperature term adds to the one-shot's
* xhigh_po voltage at each temperature (the check that `temper` follows `option temp`).

.param vp0 = 3.0
.param vn0 = 0.0
.param ttr = 0.2u
.param tmx = 200n
.csparam tmx = {tmx}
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
XRS FLIP LX VHAR_N RES VHIGH VDD 0 kf_residue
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
save v(vhar_p) v(vhar_n) v(flip) v(res) v(xos.lev) v(xos.xrl.rtc)
* every vector that lives across a transient is made here, before the first one: a vector
* made later belongs to that transient's plot and is gone after the next
let vh = vhalf
let cs = 0
let ts = 0
let tm = 0
let code = 0
let under = 0
let dir = 0
let wlast = 0
let clast = 0
let kk = 0
let tk = 0
let rmin = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let tend = 0
let pts_mean = 0
let ptsmax = 0
let ptssum = 0
let nflip = 0
let tlist = vector(2)
let tlist[0] = 0
let tlist[1] = 70
let cs = 0
while cs < 2
  let ts = tlist[cs]
  let tm = tlist[1 - cs]
  * ---- the search at ts
  let code = 32
  let under = 32
  let dir = 0
  * the width bound: W(code) = W(63)*13/(76 - code) (kf_oneshot), from the last width
  let wlast = 8u*13/44
  let clast = 32
  while under ge 1
    if dir = 0
      alterparam vp0 = 3.0
      alterparam vn0 = 0.0
    else
      alterparam vp0 = 0.0
      alterparam vn0 = 3.0
    end
    reset
    option temp = $&ts
    alter vcd dc = 0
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
      echo "tswap: FLIP fell at $&tf s, less than 1 us before the run's end $&tend s"
      quit 1
    end
    let wlast = tf - tr
    let clast = code
    meas tran resv find v(res) at=$&ta
    let resn = resv gt vh
    let early = (resn + dir) eq 1
    echo "search at $&ts C: dir $&dir, code $&code, res $&resn, early $&early"
    if early = 0
      let code = code - under
    end
    let under = floor(under/2)
    let code = code + under
    let dir = 1 - dir
  end
  if cs = 0
    echo "code_0 = $&code"
  else
    echo "code_70 = $&code"
  end
  let b0 = vddc*(code - 2*floor(code/2))
  let b1 = vddc*(floor(code/2) - 2*floor(code/4))
  let b2 = vddc*(floor(code/4) - 2*floor(code/8))
  let b3 = vddc*(floor(code/8) - 2*floor(code/16))
  let b4 = vddc*(floor(code/16) - 2*floor(code/32))
  let b5 = vddc*floor(code/32)
  * ---- the frozen code, CAL_DONE high, at ts then at tm, both directions
  let kk = 0
  while kk < 2
    let tk = ts*(kk eq 0) + tm*(kk eq 1)
    if cs = 0
      if kk = 0
        set rname = ratio_0to0
        set wname = w_ns_0at0
      else
        set rname = ratio_0to70
        set wname = w_ns_0at70
      end
    else
      if kk = 0
        set rname = ratio_70to70
        set wname = w_ns_70at70
      else
        set rname = ratio_70to0
        set wname = w_ns_70at0
      end
    end
    let rmin = 10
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
      option temp = $&tk
      alter vcd dc = $&vddc
      alter vc0 dc = $&b0
      alter vc1 dc = $&b1
      alter vc2 dc = $&b2
      alter vc3 dc = $&b3
      alter vc4 dc = $&b4
      alter vc5 dc = $&b5
      let tend = 0.2u + 1.4*wlast*(76 - clast)/(76 - code) + 1.3u
      tran 10n $&tend 0 $&tmx
      let npts = length(time)
      let ptssum = ptssum + npts
      let nflip = nflip + 1
      let ptsmax = ptsmax*(ptsmax ge npts) + npts*(npts gt ptsmax)
      let vbf = v(vhar_p) - v(vhar_n)
      meas tran tr when v(flip)=$&vh rise=1
      meas tran tf when v(flip)=$&vh fall=1
      let ta = tf + 1.0u
      if ta gt tend
        echo "tswap: FLIP fell at $&tf s, less than 1 us before the run's end $&tend s"
        quit 1
      end
      meas tran vbf0 find vbf at=0.1u
      meas tran vbf1 find vbf at=$&ta
      let ratio = abs(vbf1)/abs(vbf0)
      echo "frozen at $&ts C, flip at $&tk C, dir $&dir: ratio $&ratio"
      let rmin = rmin*(rmin le ratio) + ratio*(ratio lt rmin)
      if dir = 0
        let wns = (tf - tr)*1e9
        echo "$wname = $&wns"
        * kf_rxhigh's restored temperature term in the one-shot's resistor (xrl, LEV to VSS),
        * as a share of the kit device's own voltage, 50 ns before the trip:
        * tc1*(T - 25) + tc2*(T - 25)^2
        let tq = tf - 50n
        let vkv = v(xos.lev) - v(xos.xrl.rtc)
        let vtv = v(xos.xrl.rtc)
        meas tran vk find vkv at=$&tq
        meas tran vt find vtv at=$&tq
        let rx_tc = vt/vk
        echo "kf_rxhigh temperature term at $&tk C: $&rx_tc of the kit voltage"
      end
      let dir = dir + 1
    end
    echo "$rname = $&rmin"
    let kk = kk + 1
  end
  let cs = cs + 1
end
let pts_mean = ptssum/nflip
echo "pts_max = $&ptsmax"
echo "pts_mean = $&pts_mean"
echo "n_flips_run = $&nflip"
.endc
.end
