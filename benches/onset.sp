* onset

.param ip = 60u ftone = 200
.param tmax = 2u
.param dir = 1
* the flip ends 22 us after the zero crossing (the whole-macro run at tt: crossing 2.500 ms,
* flip at 2.519-2.521 ms); VBF after it about -2.5 V (flip ratio 0.83)
.param tfl = 22u
.param vflip = 2.5
.param tstop = 1.5m
.param vp0 = {0.5*(1 - dir)*vflip}
.param vn0 = {0.5*(1 + dir)*vflip}
* phase of the tone at the start: 180 degrees past the crossing into the half period that
* lifts VHAR_N (dir = 1), 0 for the one that lifts VHAR_P (dir = -1)
.param ph = {360*ftone*tfl + 90*(1 + dir)}

.include top/kimflip.spice
.include benches/cosim/kf_ctrl_standin.inc

* ---- the stand-in for kf_ctrl: the ports of the XCT line of top/kimflip.spice
.subckt kf_ctrl CLK RST_N READY POR_N ZC_P ZC_N FLIP RES DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5
+ CAL_DONE ARMED KILL VDD VSS
* inputs loaded, DELAY at code 32 (benches/cosim/kf_ctrl_standin.inc); the state between
* flips after the freeze
XL  CLK RST_N READY POR_N ZC_P ZC_N FLIP RES VDD VSS kf_ctrl_loads
XD  DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 VDD VSS kf_ctrl_code ccode=32
VCD SCD VSS {vdd}
VAR SAR VSS 0
VKL SKL VSS 0
XOC SCD VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1
XOA SAR VSS VSS VDD VDD ARMED sky130_fd_sc_hd__buf_1
XOK SKL VSS VSS VDD VDD KILL sky130_fd_sc_hd__buf_1
.ends kf_ctrl

XK VHAR_P VHAR_N LX VRECT VHIGH VDD 0 CLK RST_N FLIP_EN D0 D1 D2 D3 D4 D5 CALD kimflip

* ---- the harvester: a sinusoidal current in parallel with 10 nF and 1 Mohm
IP VHAR_N VHAR_P sin(0 {ip} {ftone} 0 0 {ph})
CP VHAR_P VHAR_N 10n
RP VHAR_P VHAR_N 1meg
* ---- the inductor off the core: 47 uH, 3.4 ohm, 1 pF at LX
LF VHAR_P LXI 47u
RLF LXI LX 3.4
CLXB LX 0 1p
* ---- the sink: 3.0 V behind 10 ohm, 100 nF on the node
VS VS 0 3.0
RS VS VRECT 10
CD VRECT 0 100n
* ---- supplies through 10 ohm with board decoupling (settled: the run starts mid-period)
VH VHS 0 {vhigh}
RH VHS VHIGH 10
CH VHIGH 0 100n
VD VDS 0 {vdd}
RD VDS VDD 10
CDD VDD 0 100n
* ---- 4 kHz clock with 10 ns edges, reset released, flip enable high, each through 100 ohm
VCLK CLKS 0 pulse(0 {vdd} 100u 10n 10n 125u 250u)
RCLK CLKS CLK 100
VRST RSTS 0 {vdd}
RRST RSTS RST_N 100
VEN ENS 0 {vdd}
REN ENS FLIP_EN 100

* ---- the state just after a flip: the piezo terminals, LX on VHAR_P through the inductor
* (no current left in it), both zero-crossing comparators in their reverse state (ZC_P and
* ZC_N high, as at the trigger; with VHAR_x between -15 and +2 mV either state holds)
.ic v(VHAR_P)={vp0} v(VHAR_N)={vn0} v(LX)={vp0} v(LXI)={vp0} v(VRECT)=3.0
.ic v(xk.xzc.xcp.o2)={vdd} v(xk.xzc.xcn.o2)={vdd}
* the reference's running state (not its zero-current one nor the kit resistor's false one)
* the one-shot's run and arm nodes are held by keepers, so an operating point taken at full
* supply can leave them anywhere: idle and armed, as its power-up from zero leaves them
.nodeset v(xk.xos.q)=0 v(xk.xos.a)={vdd}
.nodeset v(xk.xrf.G)=0.66 v(xk.xrf.PG)={vhigh-1.1} v(xk.xrf.S)=0.06 v(xk.xrf.X)={vhigh}
+ v(xk.ibos)=0.7

.csparam tmax = {tmax}
.csparam tstopc = {tstop}
.csparam dirc = {dir}
.csparam vddc = {vdd}

.control
set num_threads=1
save v(vhar_p) v(vhar_n) v(vrect) v(xk.zc_p) v(xk.zc_n) v(xk.fwd) v(xk.xbr.vtop) v(vs)
+ v(xk.flip_g)
tran 1u $&tstopc 0 $&tmax
let npts = length(time)
echo "time_points = $&npts"
let vth = vddc/2
* the rising terminal (VHAR_N for dir = 1) and the falling one, and its comparator output
let up = 0.5*(1 + dirc)
let dn = 0.5*(1 - dirc)
let vhi = up*v(vhar_n) + dn*v(vhar_p)
let vlo = up*v(vhar_p) + dn*v(vhar_n)
let zcf = up*v(xk.zc_p) + dn*v(xk.zc_n)
let dvr = vhi - v(vrect)
meas tran t_vr when dvr=0 rise=1
meas tran t_zf when zcf=$&vth fall=1
meas tran t_fr when v(xk.fwd)=$&vth rise=1
let t_vrect_us = t_vr*1e6
let t_zc_us = t_zf*1e6
let t_fwd_us = t_fr*1e6
print t_vrect_us t_zc_us t_fwd_us
* the last 50 us: the forward current (sink current; the low-side drop's estimate beside it)
let t1 = tstopc - 50u
let isink = (v(vrect) - v(vs))/10
meas tran i_sink avg isink from=$&t1 to=$&tstopc
meas tran v_low avg vlo from=$&t1 to=$&tstopc
let vtop = v(xk.xbr.vtop) - v(vrect)
meas tran v_top avg vtop from=$&t1 to=$&tstopc
let i_sink_ua = i_sink*1e6
let i_fwd_ua = -v_low/1k*1e6
let v_top_mv = v_top*1e3
print i_sink_ua i_fwd_ua v_top_mv
let nl = length(time) - 1
let zc_p_end = v(xk.zc_p)[nl] gt vth
let zc_n_end = v(xk.zc_n)[nl] gt vth
let fwd_end = v(xk.fwd)[nl] gt vth
print zc_p_end zc_n_end fwd_end
* no flip in the run: the flip switches' gate signal stays low
meas tran flip_g_max_v max v(xk.flip_g)
.endc
.end
