* zcdoff

.param tmax = 20u
* ---- the comparators with their bias from kf_ref, loaded by the glue as in the top level
XRF IBZ IBOS READY POR_N VHIGH VDD 0 kf_ref
* IBOS into one unit of the one-shot's input diode (two PMOS W/L 2/20 in series)
XPB1 IBOS IBOS PB VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB2 PB IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XZC VHAR_P VHAR_N ZC_P ZC_N FLIP IBZ VDD 0 kf_zcd
.include top/kf_glue.spice
XGL ZC_P ZC_N ARMED FLIP_EN FLIP KILL 0 FWD TRIG FLIP_G STRB VDD 0 kf_glue
CW1 FWD 0 10f
CW2 TRIG 0 10f
CW6 ZC_P 0 10f
CW7 ZC_N 0 10f
* ---- supplies through source resistance; ARMED and FLIP_EN high, FLIP and KILL low
VH VHS 0 {vhigh}
RH VHS VHIGH 10
CH VHIGH 0 100n
VD VDS 0 {vdd}
RD VDS VDD 10
CDD VDD 0 100n
VAR ARS 0 {vdd}
RAR ARS ARMED 1k
VEN ENS 0 {vdd}
REN ENS FLIP_EN 1k
VFL FLS 0 0
RFL FLS FLIP 1k
VKL KLS 0 0
RKL KLS KILL 1k
* ---- the terminals through 1 kohm (the bridge's low side): VHAR_P ramps from -45 mV to
* +30 mV and back at 15 V/s with VHAR_N at 3.0 V, then the mirror image
VP VPS 0 pwl(0 -45m 1m -45m 6m 30m 11m -45m 12m -45m 12.5m 3.0)
RVP VPS VHAR_P 1k
VN VNS 0 pwl(0 3.0 13m 3.0 13.5m -45m 14m -45m 19m 30m 24m -45m)
RVN VNS VHAR_N 1k

* the reference's running state (not its zero-current one nor the kit resistor's false one)
.nodeset v(xrf.G)=0.66 v(xrf.PG)={vhigh-1.1} v(xrf.S)=0.06 v(xrf.X)={vhigh} v(ibos)=0.7

.csparam tmax = {tmax}
.csparam vhalf = {vdd/2}

.control
save v(vhar_p) v(vhar_n) v(zc_p) v(zc_n)
tran 1u 24m 0 $&tmax
let time_points = length(time)
let vh = vhalf
meas tran tpr when v(zc_p)=$&vh rise=1 from=1m to=6m
meas tran tpf when v(zc_p)=$&vh fall=1 from=6m to=11m
meas tran tnr when v(zc_n)=$&vh rise=1 from=14m to=19m
meas tran tnf when v(zc_n)=$&vh fall=1 from=19m to=24m
meas tran vpr find v(vhar_p) at=$&tpr
meas tran vpf find v(vhar_p) at=$&tpf
meas tran vnr find v(vhar_n) at=$&tnr
meas tran vnf find v(vhar_n) at=$&tnf
let vth_rise_p_mv = vpr*1e3
let vth_fall_p_mv = vpf*1e3
let vth_rise_n_mv = vnr*1e3
let vth_fall_n_mv = vnf*1e3
let off_p_mv = (vth_rise_p_mv + vth_fall_p_mv)/2
let off_n_mv = (vth_rise_n_mv + vth_fall_n_mv)/2
let hyst_p_mv = vth_rise_p_mv - vth_fall_p_mv
let hyst_n_mv = vth_rise_n_mv - vth_fall_n_mv
let tmax_us = tmax*1e6
echo "vth_rise_p_mv = $&vth_rise_p_mv"
echo "vth_fall_p_mv = $&vth_fall_p_mv"
echo "vth_rise_n_mv = $&vth_rise_n_mv"
echo "vth_fall_n_mv = $&vth_fall_n_mv"
echo "off_p_mv = $&off_p_mv"
echo "off_n_mv = $&off_n_mv"
echo "hyst_p_mv = $&hyst_p_mv"
echo "hyst_n_mv = $&hyst_n_mv"
echo "time_points = $&time_points"
echo "tmax_us = $&tmax_us"
.endc
.end
