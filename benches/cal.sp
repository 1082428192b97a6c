* cal

.param code = 32
.param cald = 0
.param dir = 1
.param tlead = 30u
.param ip = 60u
.param ftone = 200
.param tmax = 5u

.include top/kimflip.spice
.include benches/cosim/kf_ctrl_standin.inc

* ---- stand-in for kf_ctrl: outputs from bench sources through kit buffers, loaded inputs
.subckt kf_ctrl CLK RST_N READY POR_N ZC_P ZC_N FLIP RES DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5
+ CAL_DONE ARMED KILL VDD VSS
XL  CLK RST_N READY POR_N ZC_P ZC_N FLIP RES VDD VSS kf_ctrl_loads
XD  DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 VDD VSS kf_ctrl_code ccode={code}
VSC SC VSS {vdd*cald}
VSA SA VSS {vdd}
VSK SK VSS 0
XOC SC VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1
XOA SA VSS VSS VDD VDD ARMED sky130_fd_sc_hd__buf_1
XOK SK VSS VSS VDD VDD KILL sky130_fd_sc_hd__buf_1
.ends kf_ctrl

XK VHAR_P VHAR_N LX VRECT VHIGH VDD 0 CLK RST_N FLIP_EN D0 D1 D2 D3 D4 D5 CALD kimflip

* ---- the harvester: IP reverses tlead into the run, in parallel with 10 nF and 1 Mohm
IP VHAR_N VHAR_P sin(0 {ip} {ftone} 0 0 {180 - 360*ftone*tlead + 90*(1 - dir)})
CP VHAR_P VHAR_N 10n
RP VHAR_P VHAR_N 1meg
* ---- the inductor off the core: 47 uH, 3.4 ohm, 1 pF at LX
LF VHAR_P LXI 47u
RLF LXI LX 3.4
CLXB LX 0 1p
* ---- the sink
VS VS 0 3.0
RS VS VRECT 10
CD VRECT 0 100n
* ---- supplies through source resistance, with board decoupling
VH VHS 0 {vhigh}
RH VHS VHIGH 10
CH VHIGH 0 100n
VD VDS 0 {vdd}
RD VDS VDD 10
CDD VDD 0 100n
* ---- clock held low (the stand-in takes no clock), reset released, flip enabled
VCLK CLKS 0 0
RCLK CLKS CLK 100
VRST RSTS 0 {vdd}
RRST RSTS RST_N 100
VEN ENS 0 {vdd}
REN ENS FLIP_EN 100

* the reference's running state (not its zero-current one nor the kit resistor's false one);
* the one-shot idle and armed, as its power-up from zero leaves it
.nodeset v(xk.xos.q)=0 v(xk.xos.a)={vdd}
* the one-shot's compare level LEV near its idle level, 0.8-1.3 V over the corners (its kit
* xhigh_po resistor otherwise gave a false operating point of -1895 V at ff_hot)
.nodeset v(xk.xos.lev)=0.9
.nodeset v(xk.xrf.G)=0.66 v(xk.xrf.PG)={vhigh-1.1} v(xk.xrf.S)=0.06 v(xk.xrf.X)={vhigh}
.nodeset v(xk.ibos)=0.7
* the state the half period left (dir = 1: state A; -1: state B), as in benches/flipev.sp:
* VBF at +-VRECT, no inductor current, the conducting side's comparator in its forward state
* (ZC low), the other in its reverse state; LX follows VHAR_P through the inductor
.param vp0 = {1.5*(1 + dir)}
.param vn0 = {1.5*(1 - dir)}
.ic v(vhar_p)={vp0} v(vhar_n)={vn0} v(lx)={vp0} v(lxi)={vp0}
.ic v(xk.xzc.xcn.o2)={vdd*(1 - dir)/2} v(xk.xzc.xcn.o3)={vdd*(1 + dir)/2} v(xk.zc_n)={vdd*(1 - dir)/2}
.ic v(xk.xzc.xcp.o2)={vdd*(1 + dir)/2} v(xk.xzc.xcp.o3)={vdd*(1 - dir)/2} v(xk.zc_p)={vdd*(1 + dir)/2}

* Gear, as in the whole-macro benches: under the trapezoidal rule at this step limit RES read
* late on a 1.3 us flip (doc/notes/residue-trapezoidal-decision.rst)
.option method=gear

.csparam tmax = {tmax}
.csparam tleadc = {tlead}
.csparam vhalf = {vdd/2}

.control
let vh = vhalf
let ptsmax = 0
let ptssum = 0
let code = 32
let under = 32
let dirb = 0
let nf = 1
while nf le 7
  * dirb: kf_ctrl's dir (0 from state A); the deck's dir: 1 in state A, -1 in state B
  let dp = 1 - 2*dirb
  let cd = (nf eq 7)
  alterparam code = $&code
  alterparam cald = $&cd
  alterparam dir = $&dp
  reset
  * a reset forgets the save list (every node and branch would be kept)
  save v(vhar_p) v(vhar_n) v(xk.flip) v(xk.res) v(xk.trig) v(xk.xfs.g) v(xk.xfs.s) i(lf)
  * the run's end: TRIG up to 160 us after the crossing (the comparator's delay, 10-16 us,
  * and its offset: 1 mV is 13 us at the crossing's 75 V/s), then the width (at most
  * 8 us*13/(76 - code): kf_oneshot's law with W(63) <= 8 us), then 1 us
  let tend = tleadc + 160u + 1.2*8u*13/(76 - code) + 1.5u
  tran 10n $&tend 0 $&tmax
  meas tran tr when v(xk.flip)=$&vh rise=1
  meas tran tf when v(xk.flip)=$&vh fall=1
  let ta = tf + 1.0u
  if ta gt tend
    echo "cal: FLIP fell at $&tf s, less than 1 us before the run's end $&tend s"
    quit 1
  end
  let npts = length(time)
  let ptssum = ptssum + npts
  let ptsmax = ptsmax*(ptsmax ge npts) + npts*(npts gt ptsmax)
  let vbf = v(vhar_p) - v(vhar_n)
  meas tran vb0 find vbf at=$&tr
  meas tran vb1 find vbf at=$&ta
  meas tran ttr when v(xk.trig)=$&vh rise=1
  let ratio = abs(vb1)/abs(vb0)
  meas tran resv find v(xk.res) at=$&ta
  let resn = resv gt vh
  let w_us = (tf - tr)*1e6
  echo "cal: flip $&nf, state $&dp, code $&code, CAL_DONE $&cd, width $&w_us us, RES $&resn, ratio $&ratio, points $&npts"
  if (nf eq 1) or (nf eq 7)
    * the flip's timing error: from the switches' opening (G - S through 1 V) to the zero
    * of the inductor's current, read from the current and its slope in the 20 ns before
    * the opening on the ring's sine (1/sqrt(47 uH*10 nF)); positive while the current
    * still flows in the flip's direction (early). In codes: the code whose width by
    * kf_oneshot's law, W proportional to 1/(76 - D) (76.5 - D with CAL_DONE low), is the
    * flip's width plus that error, less the flip's code.
    let vgsw = v(xk.xfs.g) - v(xk.xfs.s)
    meas tran topen when vgsw=1.0 fall=1 from=$&tf
    let tpre = topen - 20n
    meas tran il_open find i(lf) at=$&topen
    meas tran il_pre find i(lf) at=$&tpre
    let om = 1/sqrt(47u*10n)
    let yy = dp*il_open*om
    let xx = -dp*(il_open - il_pre)/20n
    if xx gt 0
      let phi = atan(yy/xx)
    else
      let phi = 1.5707963 + atan(-xx/yy)
    end
    let terr_ns = phi/om*1e9
    let dzero = 76 + 0.5*(1 - cd) - code
    let terr_codes = dzero*(1 - w_us*1e3/(w_us*1e3 + terr_ns))
    let il_open_ua = dp*il_open*1e6
    if nf eq 1
      echo "i_open_ua_c32 = $&il_open_ua"
      echo "terr_ns_c32 = $&terr_ns"
      echo "terr_codes_c32 = $&terr_codes"
    else
      echo "i_open_ua_frozen = $&il_open_ua"
      echo "terr_ns_frozen = $&terr_ns"
      echo "terr_codes_frozen = $&terr_codes"
    end
  end
  if nf lt 7
    echo "ratio_$&nf = $&ratio"
.include benches/ctrl_rule.inc
  else
    let t_trig_us = (ttr - tleadc)*1e6
    echo "code = $&code"
    echo "ratio = $&ratio"
    echo "w_frozen_us = $&w_us"
    echo "t_trig_us = $&t_trig_us"
  end
  let dirb = 1 - dirb
  let nf = nf + 1
end
echo "pts_max = $&ptsmax"
echo "pts_total = $&ptssum"
.endc
.end
