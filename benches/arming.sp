* arming

.param half = 1
.param zoff = 0
.param ip = 60u
.param ftone = 200
.param clk_at = 62.5u
.param tmax = 2u

* kf_ctrl co-simulated; Gear and trtol 7, as in every whole-macro bench (benches/fixture.inc)
.include benches/cosim/kf_ctrl_cosim.spice
.model kf_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kf_ctrl_cosim.vvp"]
.option method=gear xtrtol=7

* ---- the blocks
XBR VHAR_P VHAR_N VRECT FWD VDD 0 kf_bridge
VOZP VHAR_P ZIP {zoff}
VOZN VHAR_N ZIN {zoff}
XZC ZIP ZIN ZC_P ZC_N FLIP IBZ VDD 0 kf_zcd
XRF IBZ IBOS READY POR_N VHIGH VDD 0 kf_ref
* IBOS into one unit of the one-shot's input diode (two PMOS W/L 2/20 in series)
XPB1 IBOS IBOS PB VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB2 PB IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* ---- the glue (FLIP_G unloaded: no flip path)
.include top/kf_glue.spice
XGL ZC_P ZC_N ARMED FLIP_EN FLIP KILL CALD FWD TRIG FLIP_G STRB VDD 0 kf_glue
XTL TRIG VDD 0 0 VDD VDD TLD sky130_fd_sc_hd__nand2_1
XCT CLK RST_N READY POR_N ZC_P ZC_N FLIP RES D0 D1 D2 D3 D4 D5 CALD ARMED KILL VDD 0 kf_ctrl
* estimated wire loads, as in the top level
CW1 FWD 0 10f
CW2 TRIG 0 10f
CW6 ARMED 0 10f

* ---- the harvester: its current crossed zero 5 us before the run's start
IP VHAR_N VHAR_P sin(0 {ip*half} {ftone} 0 0 {360*ftone*5u})
CP VHAR_P VHAR_N 10n
RP VHAR_P VHAR_N 1meg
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
* ---- 4 kHz clock, reset released at 20 us, flip enabled; FLIP and RES held low
VCLK CLKS 0 pulse(0 {vdd} {clk_at} 10n 10n 125u 250u)
RCLK CLKS CLK 100
VRST RSTS 0 pwl(0 0 20u 0 20.01u {vdd})
RRST RSTS RST_N 100
VEN ENS 0 {vdd}
REN ENS FLIP_EN 100
VFL FLS 0 0
RFL FLS FLIP 1k
VRES RESS 0 0
RRES RESS RES 1k

* the reference's running state (not its zero-current one nor the kit resistor's false one)
.nodeset v(xrf.G)=0.66 v(xrf.PG)={vhigh-1.1} v(xrf.S)=0.06 v(xrf.X)={vhigh} v(ibos)=0.7
* just after a flip: VBF at +-2.6 V, both comparators in their reverse state (ZC high)
.param vp0 = {1.3*(1 + half)}
.param vn0 = {1.3*(1 - half)}
.ic v(vhar_p)={vp0} v(vhar_n)={vn0}
.ic v(xzc.xcp.o2)={vdd} v(xzc.xcp.o3)=0 v(zc_p)={vdd}
.ic v(xzc.xcn.o2)={vdd} v(xzc.xcn.o3)=0 v(zc_n)={vdd}

.csparam tmax = {tmax}
.csparam vhalf = {vdd/2}
.csparam halfc = {half}
.csparam tcross = {0.5/ftone - 5u}
.csparam tpeak = {0.25/ftone - 5u}

.control
save v(vhar_p) v(vhar_n) v(fwd) v(armed) v(trig)
let tstop = tcross + 250u
tran 1u $&tstop 0 $&tmax
let time_points = length(time)
let vh = vhalf
let tmax_us = tmax*1e6
* the forward low side: VHAR_N in state A (half = 1), VHAR_P in state B
if halfc gt 0
  let vlow = v(vhar_n)
else
  let vlow = v(vhar_p)
end
let inhalf = (time ge 20u) and (time le tcross)
* figure vectors get names of their own: a vector named like a node (armed, trig) would
* stand in for that node's voltage
let fwd_ok = vecmax((v(fwd) gt vh)*inhalf)
let arm_t = 0
meas tran arm_t find v(armed) at=$&tcross
let arm_ok = arm_t gt vh
let unarmed_halves = 1 - arm_ok
* first rises, read from the vectors (no measure that may fail): the first time point
* after 25 us (reset released) where the signal is high
let t_fwd_us = -1
let t_armed_us = -1
let t_trig_us = -1
let aftx = time ge (tcross - 250u)
let trig_ok = vecmax((v(trig) gt vh)*aftx)
let np = length(time)
let k = np - 1
while k ge 0
  let tk = time[k]
  if tk ge 25u
    if v(fwd)[k] gt vh
      let t_fwd_us = tk*1e6
    end
    if v(armed)[k] gt vh
      let t_armed_us = tk*1e6
    end
    if tk ge (tcross - 250u)
      if v(trig)[k] gt vh
        let t_trig_us = (tk - tcross)*1e6
      end
    end
  end
  let k = k - 1
end
meas tran vlp find vlow at=$&tpeak
let fwd_drop_mv = -vlp*1e3
let fwd_drop_max_mv = -vecmin(vlow*inhalf)*1e3
echo "fwd_seen = $&fwd_ok"
echo "armed = $&arm_ok"
echo "unarmed_halves = $&unarmed_halves"
echo "trig = $&trig_ok"
echo "t_trig_us = $&t_trig_us"
echo "t_fwd_us = $&t_fwd_us"
echo "t_armed_us = $&t_armed_us"
echo "fwd_drop_mv = $&fwd_drop_mv"
echo "fwd_drop_max_mv = $&fwd_drop_max_mv"
echo "time_points = $&time_points"
echo "tmax_us = $&tmax_us"
.endc
.end
