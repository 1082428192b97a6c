* kf_zcd: the zero-crossing comparator pair that senses the bridge's low-side nodes
.subckt kf_zcd VHAR_P VHAR_N ZC_P ZC_N FLIP IBZ VDD VSS
* FLIPB = not FLIP for the holds' pull-ups (minimum devices; FLIP's load about 2 fF)
XFIP FLIPB FLIP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XFIN FLIPB FLIP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* bias diode: long channel for a stable mirror at 20 nA
XMB IBZ IBZ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
* NMOS bias VBN for the input clamps and the qualifiers: about 6 nA (a minimum-width l = 20
* copy of the bias) into a diode of the clamps' and sinks' own size, so each copy carries 6 nA
XMBC VBN IBZ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMDC VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XCP VHAR_P VHAR_N ZC_P FLIPB IBZ VBN VDD VSS kf_zcd_half
XCN VHAR_N VHAR_P ZC_N FLIPB IBZ VBN VDD VSS kf_zcd_half
* estimated wire load of the bias line to both halves
CWB IBZ VSS 20f
.ends kf_zcd

* One comparator with its hysteresis (both comparators are identical).
.subckt kf_zcd_half IN OTHER ZC FLIPB BIASP VBN VDD VSS
* input path: 230 kohm of high_po (w 0.35, l 233: 2.3e5 ohm at tt) limits the clamp's current
* to 4 uA with VHAR_x at -1.2 V and 2 uA at -0.7 V
XRG IN GR VSS sky130_fd_pr__res_high_po_0p35 l=233
* pass device, gate VDD: passes VHAR_x near VSS (on with Vgs = VDD), stops G at VDD less a
* threshold while VHAR_x is at VRECT, so G's swing at a flip is about 1.4 V, not 4.4 V (the
* pair's gate-to-well capacitance couples that swing into TAIL); no current from VHAR_x
XMPS GR VDD G VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* clamp from VSS on G, gate VBN (a copy of the 6 nA diode): conducts only while G is below VSS,
* rising e-fold each 36 mV, so G stays above about -0.3 V with VHAR_x at -1.2 V; at G = 0 it
* carries nothing (drain and source both at VSS), and near the thresholds its 4 Mohm against
* the 230 kohm moves them by about 5%; with VHAR_x at VRECT it sinks its 6 nA from VHAR_x
XMCG G VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
* tail: 2.5x the 20 nA bias (W 5 against 2 at the same L)
XMT TAIL BIASP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.06 nrs=0.06
* input pair, own n-well tied to TAIL (no body effect; a well on VDD instead slowed the
* comparator by up to 5.6 us at 75 V/s). W/L 5 at 25 nA a side keeps it in weak inversion;
* W*L = 80 um2 gives sigma(dVt) = 11.6 mV um / sqrt(80 um2) = 1.3 mV for the pair.
XMA DA G TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.015 nrs=0.015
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
* qualifier, level: XQA, a PMOS whose source and well are OTHER and whose gate is VBN, lifts Q
* against a 6 nA sink once OTHER exceeds VBN plus a threshold (about half of VRECT); as OTHER
* falls it lets go at once and the sink takes Q low. Q follows OTHER up to VRECT + 0.7 V on
* the next gates (Vgs <= 3.7 V); OTHER below VSS forward-biases XQA's small well, in
* parallel with the terminal's own clamps.
XQA Q VBN OTHER OTHER sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XQS Q VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
* qualifier, timing: OHB (hold) rises at once when Q falls, and falls through a 6 nA sink (a
* VBN copy) into 53 fF of MIM (5 um x 5 um) when Q rises: the hold ends 15-22 us after OTHER
* has risen (the zcd bench), longer than a flip's end leaves in the first stage
XQ2P OHB Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XQ2N OHB Q QN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XQ2S QN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XCQ OHB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* the hold during a flip: OHB to VDD while FLIPB is low; after FLIP falls OHB falls through
* the same 6 nA sink, so the hold ends 15-21 us later (if Q is high by then)
XQFP OHB FLIPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* OHI = not OHB for MPF's gate: a starved inverter (long channels) because OHB falls slowly
XQ3P OHI OHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XQ3N OHI OHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* pull-up: overrides the second stage's MN2 (a few uA at most) by far
XMPF O2 OHI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* while held, DA is discharged (OHB high): MN2 is off, so the hold draws no current through
* MPF, and the first stage leaves the hold from its reverse state
XMDR DA OHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* output: a starved first inverter (long channels limit the crowbar current while O2 slews
* at nA), then a minimum inverter that drives the glue cells and the logic's synchronisers
XI1P O3 O2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI1N O3 O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI2P ZC O3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XI2N ZC O3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* estimated wire loads of the high-impedance nodes
CWDA DA VSS 5f
CWO2 O2 VSS 5f
CWG G VSS 5f
.ends kf_zcd_half
