* kf_residue
.subckt kf_residue STROBE LX VHAR_N RES VHIGH VDD VSS

* ---- comparator supply VHC
* VHIGH-side junction of a gate-off PMOS: the kit's diode cell gives quantised currents here
XDVH VHIGH VHC VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=50 as=0.58 pd=30 ps=4.58 nrd=0.145 nrs=0.145
* reservoir, MIM 80 x 80 um (13 pF): a decision takes a few pC from it
XCVH VHC VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* ---- window logic (VDD): EV high for one delay stage after STROBE falls (11 ns tt, 19 ss_cold)
XB0 STROBE VSS VSS VDD VDD SA sky130_fd_sc_hd__buf_1
* delay stage: a weak thick inverter into 150 fF (an RC stage stalled at FLIP's fast edge)
XDP SD SA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XDN SD SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XCD SD VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XB1 SD VSS VSS VDD VDD STD sky130_fd_sc_hd__inv_1
XEV STROBE STD VSS VSS VDD VDD EV sky130_fd_sc_hd__and2b_1
XEVB EV VSS VSS VDD VDD EVB sky130_fd_sc_hd__inv_1
* FON: the followers' bias, from STROBE's rise to the window's end
XFO STROBE STD VSS VSS VDD VDD FON sky130_fd_sc_hd__or2_1
XFOB FON VSS VSS VDD VDD FONB sky130_fd_sc_hd__inv_1

* ---- level shifter VDD -> VHC: TG low and TGB high while EV
* NMOS 4/0.5 at VDD beat PMOS 1/1 at VHC about 8:1 at ss_cold
XLN1 TG EV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLN2 TGB EVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLP1 TG TGB VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLP2 TGB TG VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* 20 fF on TGB: its dip at the window's start stays within XLP1's gate rating
XCTB TGB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* the same for TF (low while FON) and TFB
XLN3 TF FON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLN4 TFB FONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLP3 TF TFB VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLP4 TFB TF VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XCTF TFB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ---- low common-mode path: PMOS source followers lift the inputs by one Vsg
* followers 200/4 (800 um2: their mismatch adds to the pair's), n-well on their sources
XF1 FL1 LX VSS FL1 sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 nrd=0.00145 nrs=0.00145
XF2 FL2 VHAR_N VSS FL2 sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 nrd=0.00145 nrs=0.00145
* follower current while FON (the flip and the window): settled before the strobe
XFB1 FL1 TF VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XFB2 FL2 TF VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- comparator core on VHC
* tail 6/1, limited: the loser's side must hold against it to the window's end at ss_cold
XMT CS TG VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048
* pre-bias tail while FON: CS at its working level before the window, not kicking FL1/FL2
XMTW CS TF VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* low path's input pair 150/4 (600 um2 each: the offset budget), n-well = CS, drains = outputs
XMI1 O1 FL1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=150 l=4 ad=43.5 as=43.5 pd=300.58 ps=300.58 nrd=0.0019 nrs=0.0019
XMI2 O2 FL2 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=150 l=4 ad=43.5 as=43.5 pd=300.58 ps=300.58 nrd=0.0019 nrs=0.0019

* ---- high common-mode path: NMOS pair 120/2.5 (300 um2 each) into B1/B2, precharged to VHC
XNI1 D1 LX CN VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0.0024 nrs=0.0024
XNI2 D2 VHAR_N CN VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0.0024 nrs=0.0024
* cascodes, gate VHC: the pair's drains stay a threshold below VHC, within the gate rating
XNC1 B1 VHC D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XNC2 B2 VHC D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
* tail, gate EV: limited, and off outside the window
XNT CN EV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* pre-bias tail while STROBE is high (SA), a few uA: the pair and cascodes hold D1/D2 at the
* level the inputs set (left floating, they kept the switches' closing edge, up to 0.6 V
* apart: about 10 mV of input at 2.5 V in); 0.42/8 for the least current; XNT's voltages
XNTW CN SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* B1/B2 precharge to VHC (gate TGB: on outside the window)
XBR1 B1 TGB VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XBR2 B2 TGB VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* B1/B2 into the outputs from CS, crossed (LX higher: B1 falls faster, O2 rises); n-well VHC
XBP1 O2 B1 CS VHC sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0073 nrs=0.0073
XBP2 O1 B2 CS VHC sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0073 nrs=0.0073

* ---- latch
* cross-coupled NMOS 32/1: sinks a side's current with its gate near threshold
XMN1 O1 O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091
XMN2 O2 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091
* reset: outputs to VSS
XMR1 O1 EVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMR2 O2 EVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* reset outside FON: CS (the pair's n-well) to VSS against LX's edge at an early opening;
* W 80: XBP2's gate to CS at ff_hot 5.626 V in the harvest (5.645 V with W 20)
XMR5 CS FONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036
* regeneration loads, MIM 5 x 5 um (50 fF): the step control follows the regeneration
XCO1 O1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCO2 O2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- shift down to VDD and hold: O2 high sets RES, O1 high clears it, both low hold
* thick NAND gates of O and EV on VDD (the PMOS is off with O above VDD): the outputs' reset
* after the window cannot reach RES
XS1P S1B O2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XS1Q S1B EV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XS1N S1B O2 S1X VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XS1E S1X EV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XS2P R1B O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XS2Q R1B EV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XS2N R1B O1 S2X VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XS2E S2X EV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XQ1 S1B QB VSS VSS VDD VDD RES sky130_fd_sc_hd__nand2_1
XQ2 R1B RES VSS VSS VDD VDD QB sky130_fd_sc_hd__nand2_1
* 20 fF MIM on the SR latch's inputs and nodes: the step control follows their edges
XCS1 S1B VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCS2 R1B VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCQ1 RES VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCQ2 QB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ---- estimated wire loads
* the hd cells' outputs into the analog gates: their drain junctions and wiring
CWSA SA VSS 3f
CWSTD STD VSS 3f
CWEV EV VSS 5f
CWEVB EVB VSS 5f
CWFON FON VSS 3f
CWFONB FONB VSS 5f
CWO1 O1 VSS 5f
CWO2 O2 VSS 5f
CWB1 B1 VSS 5f
CWB2 B2 VSS 5f
* FL1/FL2: the followers' n-wells (about 1,700 um2 each) to substrate and wiring
CWF1 FL1 VSS 250f
CWF2 FL2 VSS 250f
* CS: the input pair's n-wells (about 1,300 um2 each) to substrate and wiring
CWCS CS VSS 400f
.ends kf_residue
