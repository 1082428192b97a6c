* kf_zcd: the zero-crossing comparator pair that senses the bridge's low-side nodes.
* kimflip architecture, section 3 (row kf_zcd); design review R1.
*
* Each comparator is a PMOS-input pair in weak inversion (inputs VHAR_x against VSS; the
* inputs are g5v0d10v5 gates because they see up to VRECT + 0.7 V and down to -0.7 V) with an
* NMOS mirror load whose ratio k is switched by the output: the first stage trips where
* Ia = k*Ib, i.e. at Vin = -n*Ut*ln(k).
*   ZC low  (forward current): k = 0.968 -> rises when VHAR_x > +2 mV  (reverse current)
*   ZC high (reverse current): k = 1.373 -> falls only when VHAR_x < -15 mV (forward current
*   of at least 15 uA through the low-side device's 1 kohm)
* (n*Ut about 49 mV here: k set from the zcd bench's measured thresholds, +1.9 / -15.1 mV.)
* The switched part of the mirror closes the loop regeneratively, so the output snaps.
* Qualified by the other terminal: a low-side device conducts forward only while its gate,
* the other piezo terminal, is high. While VBF passes through zero both gates are low, the
* low-side node is held only by junctions and can sit at -20 mV with nA of displacement
* current; without the qualifier that reads as forward current, closes S_OUT and feeds VRECT
* into CP (doc/notes/zcd-false-forward.rst). So while the other terminal is below about
* 0.87 V (tt; DC sweep of one half) the comparator is held in its reverse state (ZC high,
* falling threshold -15 mV).
* Bias: kf_ref sinks about 20 nA from IBZ; MB takes it as a diode to VDD and mirrors it:
* tail 50 nA (x2.5), second stage 20 nA (x1) for each comparator: about 75 nA each with the
* output inverters idle, within 150 nA.
.subckt kf_zcd VHAR_P VHAR_N ZC_P ZC_N IBZ VDD VSS
* bias diode: long channel for a stable mirror at 20 nA
XMB IBZ IBZ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XCP VHAR_P VHAR_N ZC_P IBZ VDD VSS kf_zcd_half
XCN VHAR_N VHAR_P ZC_N IBZ VDD VSS kf_zcd_half
* estimated wire load of the bias line to both halves
CWB IBZ VSS 20f
.ends kf_zcd

* One comparator with its hysteresis (both comparators are identical).
.subckt kf_zcd_half IN OTHER ZC BIASP VDD VSS
* tail: 2.5x the 20 nA bias (W 5 against 2 at the same L)
XMT TAIL BIASP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.06 nrs=0.06
* input pair, own n-well tied to TAIL (no body effect, Vgb stays below 5.5 V with IN at
* VRECT + 0.7 V). W/L 5 at 25 nA a side keeps it in weak inversion; W*L = 80 um2 gives
* sigma(dVt) = 11.6 mV um / sqrt(80 um2) = 1.3 mV for the pair.
XMA DA IN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.015 nrs=0.015
XMR DB VSS TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.015 nrs=0.015
* mirror load, long channels (W*L 37 um2) so that the load adds little offset
XMNB DB DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.7 l=10 ad=1.07 as=1.07 pd=8.98 ps=8.98 nrd=0.08 nrs=0.08
* k = 3.58/3.7 = 0.968 while ZC is low: trip at +2 mV
XMNA DA DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.58 l=10 ad=1.02 as=1.02 pd=8.58 ps=8.58 nrd=0.08 nrs=0.08
* hysteresis: adds 1.5/3.7 = 0.41 to k while the comparator is in its reverse state (O2
* high): trip at -15 mV; the switch is wide so that its drop does not change the ratio
XMNH HS DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=10 ad=0.61 as=0.61 pd=4.78 ps=4.78 nrd=0.14 nrs=0.14
XMSW DA O2 HS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
* second stage: common source against a 20 nA source (1x mirror of the bias)
XMP2 O2 BIASP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XMN2 O2 DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* qualifier: OTHER above about 0.87 V at tt (a skewed inverter, long channels: OTHER slews at
* 3 V/ms, so the crowbar current stays under 1 uA for about 0.2 ms a crossing); while it is
* low, XMPF holds O2 high, i.e. the reverse state with the -15 mV threshold
XQ1P OLB OTHER VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XQ1N OLB OTHER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XQ2P OHI OLB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XQ2N OHI OLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* pull-up: overrides the second stage's MN2 (a few uA at most) by far
XMPF O2 OHI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* output: a starved first inverter (long channels limit the crowbar current while O2 slews
* at nA), then a minimum inverter that drives the glue cells and the logic's synchronisers
XI1P O3 O2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI1N O3 O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI2P ZC O3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XI2N ZC O3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* estimated wire loads of the high-impedance nodes
CWDA DA VSS 5f
CWO2 O2 VSS 5f
.ends kf_zcd_half
