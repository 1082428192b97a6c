* flipev

.param tmax = 2u
.param code = 32
.param dir = 1
.param armed = 1
.param tlead = 60u
.param tstop = 180u
.param ip = 60u
.param ftone = 200

.include top/kimflip.spice
.include benches/cosim/kf_ctrl_standin.inc

* ---- stand-in for kf_ctrl: fixed outputs through kit buffers, loaded inputs
.subckt kf_ctrl CLK RST_N READY POR_N ZC_P ZC_N FLIP RES DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5
+ CAL_DONE ARMED KILL VDD VSS
XL  CLK RST_N READY POR_N ZC_P ZC_N FLIP RES VDD VSS kf_ctrl_loads
XD  DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 VDD VSS kf_ctrl_code ccode={code}
VSC SC VSS 0
VSA SA VSS {vdd*armed}
VSK SK VSS 0
XOC SC VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1
* ARMED's latch: set at the start, reset by FLIP; ARMED = latch and armed
AFL [FLIP VSS] [DFL DLO] kf_sa_adc
AAL DLO DLO DLO DFL DAQ NULL kf_sa_dff
AAQ [DAQ] [AQ] kf_sa_dac
.model kf_sa_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model kf_sa_dff d_dff(ic=1)
.model kf_sa_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
XOA AQ SA VSS VSS VDD VDD ARMED sky130_fd_sc_hd__and2_1
XOK SK VSS VSS VDD VDD KILL sky130_fd_sc_hd__buf_1
.ends kf_ctrl

XK VHAR_P VHAR_N LX VRECT VHIGH VDD 0 CLK RST_N FLIP_EN D0 D1 D2 D3 D4 D5 CALD kimflip

* ---- the harvester: IP reverses tlead into the run (the end of the half period that held
* state A), in parallel with 10 nF and 1 Mohm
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

* the reference's running state (not its zero-current one nor the kit resistor's false one)
* the one-shot's run and arm nodes are held by keepers, so an operating point taken at full
* supply can leave them anywhere: idle and armed, as its power-up from zero leaves them
.nodeset v(xk.xos.q)=0 v(xk.xos.a)={vdd}
.nodeset v(xk.xrf.G)=0.66 v(xk.xrf.PG)={vhigh-1.1} v(xk.xrf.S)=0.06 v(xk.xrf.X)={vhigh}
.nodeset v(xk.ibos)=0.7
* the states the half period left (state A, dir = 1): VBF at +VRECT on CP (the operating point
* leaves CP's charge open: the bridge with S_OUT closed holds either sign), no inductor
* current, VHAR_N's comparator in its forward state (ZC_N low, its second stage O2 low): near
* the crossing VHAR_N sits a few mV below VSS, inside the comparator's hysteresis (+2 / -15 mV),
* and VHAR_P's in its reverse state, where its qualifier holds it (VHAR_N low); dir = -1 the
* mirror image. LX follows VHAR_P through the inductor.
.param vp0 = {1.5*(1 + dir)}
.param vn0 = {1.5*(1 - dir)}
.ic v(vhar_p)={vp0} v(vhar_n)={vn0} v(lx)={vp0} v(lxi)={vp0}
.ic v(xk.xzc.xcn.o2)={vdd*(1 - dir)/2} v(xk.xzc.xcn.o3)={vdd*(1 + dir)/2} v(xk.zc_n)={vdd*(1 - dir)/2}
.ic v(xk.xzc.xcp.o2)={vdd*(1 + dir)/2} v(xk.xzc.xcp.o3)={vdd*(1 - dir)/2} v(xk.zc_p)={vdd*(1 + dir)/2}

* integration as in the whole-macro benches (benches/fixture.inc): Gear, trtol 7. With the
* trapezoidal rule and the trtol of 1 that ngspice sets for decks with XSPICE devices, the
* flip from state B cost 3,943 time points (tt, code 32), the common mode of VHAR_P,
* VHAR_N, LX and S alternating at every step; with Gear, 534
.option method=gear xtrtol=7

.csparam tmax = {tmax}
.csparam tstopc = {tstop}
.csparam vddc = {vdd}

.control
set num_threads=1
save v(vhar_p) v(vhar_n) v(xk.flip) v(xk.res) v(xk.zc_p) v(xk.zc_n) v(xk.fwd) v(xk.armed) i(vs)
tran 10n $&tstopc 0 $&tmax
let npts = length(time)
let vbf = v(vhar_p) - v(vhar_n)
let vh = vddc/2
meas tran tr when v(xk.flip)=$&vh rise=1
meas tran tf when v(xk.flip)=$&vh fall=1
let ta = tf + 1u
meas tran vb0 find vbf at=$&tr
meas tran vb1 find vbf at=$&ta
let ratio = abs(vb1)/abs(vb0)
let width_us = (tf - tr)*1e6
meas tran resv find v(xk.res) at=$&ta
meas tran zcp find v(xk.zc_p) at=$&ta
meas tran zcn find v(xk.zc_n) at=$&ta
meas tran fwdv find v(xk.fwd) at=$&ta
let res = resv gt vh
let zc_p = zcp gt vh
let zc_n = zcn gt vh
let fwd = fwdv gt vh
* time points of the flip: from 1 us before FLIP rises to 2 us after it falls
let t1 = tr - 1u
let t2 = tf + 2u
let inwin = (time ge t1) and (time le t2)
let pts_flip = mean(inwin)*length(inwin)
let pts_run = npts
let t_flip_us = tr*1e6
let tmax_us = tmax*1e6
* after the flip: from FLIP's fall to the run's end
let inpost = time ge tf
let np1 = npts - 1
let np2 = npts - 2
let fwdh = (v(xk.fwd) gt vh) * inpost
let fwdup = fwdh[1,np1] - fwdh[0,np2]
meas tran fwd_tf find v(xk.fwd) at=$&tf
let fwd_pulses = mean(fwdup gt 0.5)*length(fwdup) + (fwd_tf gt vh)
let fwdt = v(xk.fwd) gt vh
let zcpl = v(xk.zc_p) lt vh
let zcnl = v(xk.zc_n) lt vh
let ivsn = (i(vs) lt 0)*i(vs)
meas tran fwd_high_s integ fwdt from=$&tf to=$&tstopc
meas tran zcp_low_s integ zcpl from=$&tf to=$&tstopc
meas tran zcn_low_s integ zcnl from=$&tf to=$&tstopc
meas tran q_neg integ ivsn from=$&tf to=$&tstopc
meas tran q_net integ i(vs) from=$&tf to=$&tstopc
meas tran arm_v find v(xk.armed) at=$&ta
let fwd_high_us = fwd_high_s*1e6
let zc_p_low_us = zcp_low_s*1e6
let zc_n_low_us = zcn_low_s*1e6
let q_back_nc = -q_neg*1e9
let q_sink_nc = q_net*1e9
let post_us = (tstopc - tf)*1e6
let armed_after = arm_v gt vh
let pts_post = mean(inpost)*length(inpost)
echo "ratio = $&ratio"
echo "width_us = $&width_us"
echo "res = $&res"
echo "zc_p = $&zc_p"
echo "zc_n = $&zc_n"
echo "fwd = $&fwd"
echo "vbf_before = $&vb0"
echo "vbf_after = $&vb1"
echo "t_flip_us = $&t_flip_us"
echo "pts_flip = $&pts_flip"
echo "pts_run = $&pts_run"
echo "time_points = $&npts"
echo "tmax_us = $&tmax_us"
echo "armed_after = $&armed_after"
echo "fwd_pulses = $&fwd_pulses"
echo "fwd_high_us = $&fwd_high_us"
echo "zc_p_low_us = $&zc_p_low_us"
echo "zc_n_low_us = $&zc_n_low_us"
echo "q_back_nc = $&q_back_nc"
echo "q_sink_nc = $&q_sink_nc"
echo "post_us = $&post_us"
echo "pts_post = $&pts_post"
.endc
.end
