* startup

.param tmax = 2u
.param code = 32
.param armed = 0
.param tstop = 100u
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
XOA SA VSS VSS VDD VDD ARMED sky130_fd_sc_hd__buf_1
XOK SK VSS VSS VDD VDD KILL sky130_fd_sc_hd__buf_1
.ends kf_ctrl

XK VHAR_P VHAR_N LX VRECT VHIGH VDD 0 CLK RST_N FLIP_EN D0 D1 D2 D3 D4 D5 CALD kimflip

* ---- the harvester: a sinusoidal current in parallel with 10 nF and 1 Mohm
IP VHAR_N VHAR_P sin(0 {ip} {ftone})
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
* ---- supplies through source resistance, with board decoupling; 10 us ramps from 0
VH VHS 0 pwl(0 0 1n 0 10u {vhigh})
RH VHS VHIGH 10
CH VHIGH 0 100n
VD VDS 0 pwl(0 0 1n 0 10u {vdd})
RD VDS VDD 10
CDD VDD 0 100n
* ---- clock held low (the stand-in takes no clock), reset low, flip enabled, each as the
* logic's pins see them through 100 ohm
VCLK CLKS 0 0
RCLK CLKS CLK 100
VRST RSTS 0 0
RRST RSTS RST_N 100
VEN ENS 0 pwl(0 0 1n 0 10u {vdd})
REN ENS FLIP_EN 100

.csparam tmax = {tmax}
.csparam tstopc = {tstop}
.csparam vddc = {vdd}

.control
set num_threads=1
save v(xk.flip) v(xk.ready) v(xk.xfs.g) v(xk.xfs.s) v(xk.xfs.n1) v(xk.xfs.n4) v(xk.xfs.bt) v(xk.xfs.bb)
tran 10n $&tstopc 0 $&tmax
let npts = length(time)
let vh = vddc/2
let vgs = v(xk.xfs.g) - v(xk.xfs.s)
let vgs_sw_max = vecmax(vgs)
let closed = vgs_sw_max gt 0.5
let n4b = v(xk.xfs.n4) - v(xk.xfs.bb)
let n1b = v(xk.xfs.n1) - v(xk.xfs.bb)
let vbt = v(xk.xfs.bt) - v(xk.xfs.bb)
let n4e = n4b[npts - 1]
let n1e = n1b[npts - 1]
let vgse = vgs[npts - 1]
let off_end = (n4e gt 3) and (n1e lt 0.5) and (vgse lt 0.1)
let vboot_end = vbt[npts - 1]
let bbv = v(xk.xfs.bb)
let bb_end = bbv[npts - 1]
let flip_seen = vecmax(v(xk.flip)) gt vh
let rdy = v(xk.ready)
let ready_end = rdy[npts - 1] gt vh
meas tran t_ready when v(xk.ready)=$&vh rise=1
let t_ready_us = t_ready*1e6
let inramp = time le 15u
let pts_ramp = mean(inramp)*length(inramp)
let tmax_us = tmax*1e6
echo "vgs_sw_max = $&vgs_sw_max"
echo "closed = $&closed"
echo "off_end = $&off_end"
echo "vboot_end = $&vboot_end"
echo "bb_end = $&bb_end"
echo "flip_seen = $&flip_seen"
echo "t_ready_us = $&t_ready_us"
echo "ready_end = $&ready_end"
echo "pts_ramp = $&pts_ramp"
echo "time_points = $&npts"
echo "tmax_us = $&tmax_us"
.endc
.end
