* kf_residue: flip-residue comparator (a StrongARM without its PMOS cross pair). It tells the
* sign of the switch current through the closed flip switches, V(LX) - V(VHAR_N), at the
* falling edge of STROBE (FLIP), and holds RES (VDD) until the next falling edge: RES = 1 when
* V(LX) > V(VHAR_N).
* kimflip architecture, section 3 (row kf_residue); design review R4, S2, T1.
*
* One code of the flip width is about 3.5-4.9 mA through the switches' 3 ohm near the
* optimum, some 10-15 mV; the offset must stay under half a code: 3 sigma <= 5 mV (budget).
*
* Timing: STROBE falls -> EV (VDD) rises for one delay stage (about 10 ns) -> the tail closes
* through the VDD -> VHC level shifter -> the latch regenerates within a few ns -> the VDD
* SR latch takes O1/O2. The flip switches open 15-25 ns after the same edge, so the decision
* is made while they still conduct. Outside the window the comparator is in reset: tail
* open, outputs and the tail node CS at VSS; no static current anywhere.
*
* Common mode: the decision is taken at two input levels, VHAR_N near +2.5 V at the end of a
* flip from VBF > 0 and near 0 V from VBF < 0 (benches/resoff.sp). The input pair's tail node
* CS then sits at about 1.3 V or 3.8 V. The first cut stacked a PMOS cross pair between the
* input pair and the outputs: at 0 V the outputs could not rise past the NMOS threshold, the
* latch did not regenerate and the offset was 42 mV (1 sigma, tt); at 2.5 V and ss_cold the
* 2 pF supply reservoir sagged to 3.6 V and no decision was taken below 20 mV
* (doc/notes/residue-common-mode-offset.rst). Here the pair's drains are the outputs, so an
* output rises to CS (1.3 V at 0 V in) and the NMOS cross pair regenerates; VHC holds 13 pF.
*
* Supply: VHC, VHIGH through a p+/n-well diode with 13 pF (MIM): about 0.4 V below VHIGH,
* sagging under 0.1 V in a decision. After a decision CS rises to VHC while the inputs may
* sit at -0.06 V (VHAR_N held by the bridge), so the input pair's |Vgs| = |Vgb| = VHC - Vin
* stays under 5.5 V at VHIGH 5.5 V.
*
* Input pair: PMOS in their own n-well tied to their common source CS (the inputs reach
* -0.8 V: with the n-well on VHIGH |Vgb| would reach 6.3 V). Offset: the resoff bench, 30
* samples (figures in doc/runs.rst); its 3 sigma is over the 5 mV budget (open). Separate
* instances (not m), so each device has its own mismatch draw.
*
* Junction areas: ad = as = w*0.29 um, pd = ps = 2*(w+0.29) um; nrd = nrs = 0.29/w.
.subckt kf_residue STROBE LX VHAR_N RES VHIGH VDD VSS

* ---- comparator supply VHC
* the diode is the VHIGH-side junction of a gate-off PMOS (gate and body on VHC): the
* kit's diode cell gives quantised currents in this ngspice build
XDVH VHIGH VHC VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=50 as=0.58 pd=30 ps=4.58 nrd=0.145 nrs=0.145
* reservoir 80 x 80 um MIM, about 13 pF: a decision takes about 1 pC from it
XCVH VHC VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* ---- window logic (VDD): STD = STROBE delayed by a g5v0d10v5 inverter (PMOS W/L 1/1,
* NMOS 0.42/1) into 150 fF of MIM and an hd inverter (STD falls some 10 ns after STROBE at
* tt; a kf_rxhigh RC stage here stalled the transient at kf_oneshot's fast FLIP edge);
* EV = not STROBE and STD: high for that delay from STROBE's falling edge
XB0 STROBE VSS VSS VDD VDD SA sky130_fd_sc_hd__buf_1
XDP SD SA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XDN SD SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XCD SD VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XB1 SD VSS VSS VDD VDD STD sky130_fd_sc_hd__inv_1
XEV STROBE STD VSS VSS VDD VDD EV sky130_fd_sc_hd__and2b_1
XEVB EV VSS VSS VDD VDD EVB sky130_fd_sc_hd__inv_1

* ---- level shifter VDD -> VHC for the tail gate TG (low while EV)
* NMOS W/L 4/0.5 at Vgs = VDD beat PMOS 1/1 at Vsg = VHC by about 8:1 at ss_cold
XLN1 TG EV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLN2 TGB EVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLP1 TG TGB VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XLP2 TGB TG VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* TGB's load, MIM 3 x 3 um (about 20 fF): as the strobe's window opens TG falls by VHC in
* 0.3 ns and EVB by VDD, and through XLP2's and XLN2's gate-drain capacitance they pulled
* TGB to -0.5 V, XLN2's drain junction catching it, so XLP1 saw VHC + 0.5 = 5.72 V from gate
* to source at ff_hot (harvest bench, first flip); with 20 fF the dip is a fifth of that
* (doc/notes/residue-gate-ratings-ff.rst)
XCTB TGB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ---- comparator core on VHC
* tail: W/L 20/0.5, about 1.5 mA into the pair at the start of a decision
XMT CS TG VHC VHC sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
* input pair (matched, W*L = 80 um2 each), n-well = CS; drains straight onto the outputs.
* Open: below about -0.3 V in (VHAR_N after a late opening from state B) the pair sits deep
* in triode, ties O1 and O2 to CS, and no decision is taken (RES reads 1); a 40/2 pair
* decided there but let the simulator's step seed the decision at ff_hot
* (doc/notes/residue-negative-common-mode.rst)
XMI1 O1 LX CS CS sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036
XMI2 O2 VHAR_N CS CS sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036
* cross-coupled NMOS, the regenerative latch: W/L 32/1 sinks the pair's 0.75 mA a side with
* its gate at 1.2 V (0 V in: W/L 16/1 did not, and RES stayed 1), W*L 32 um2 for matching
XMN1 O1 O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091
XMN2 O2 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091
* reset switches (gate EVB, VDD level): outputs to VSS
XMR1 O1 EVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMR2 O2 EVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* and the tail node CS, the pair's n-well, to VSS: left floating in reset, CS followed the
* inputs' fall at each flip's closing (LX by 2.4 V in 1 ns) down to -0.63 V, where the
* pair's drain junctions caught it, and the tail device XMT saw VHC + 0.63 = 5.86 V from gate
* to drain at ff_hot. Held at VSS, its largest gate voltage is VHC (5.23 V at ff_hot) and the
* pair's |Vgb| at most VRECT + 0.7 V; the tail lifts CS to its working level within about
* 0.5 ns of the window's start. W 20 um: the closing's edge couples about 0.6 mA into CS
* through the 80 um pair's gates (with the 40 um pair: W 1 um let CS dip to -0.41 V, W 4 um
* to -0.28 V, XMT's gate to drain then 5.506 V at ff_hot, doc/notes/residue-gate-ratings-ff.rst;
* with the 80 um pair and W 10 um, 5.523 V in the sweep at ff_hot)
XMR5 CS EVB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* ---- shift down to VDD and hold: VDD inverters of g5v0d10v5 whose gates swing 0/VHC
* (the PMOS stays off with its gate above VDD), then an SR latch of two hd NAND gates.
* O2 high (V(LX) > V(VHAR_N)) sets RES; O1 high clears it; both low (reset) holds.
XS1P S1B O2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XS1N S1B O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XS2P R1B O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XS2N R1B O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XQ1 S1B QB VSS VSS VDD VDD RES sky130_fd_sc_hd__nand2_1
XQ2 R1B RES VSS VSS VDD VDD QB sky130_fd_sc_hd__nand2_1
* estimated wire loads of the differential nodes (equal, about 5 fF each)
CWO1 O1 VSS 5f
CWO2 O2 VSS 5f
* regeneration loads, MIM 5 x 5 um (about 50 fF) on each output: with 5-15 fF the latch took
* its state within one time step of the simulator (0.66 ns, flip bench, trapezoidal, tt,
* width 1.95 us: O1 won against a 35 mV input that favours O2), so the decision was the
* integrator's; with 50 fF the regeneration lasts about 1 ns and its charge (0.2 pC) is far
* above the charge tolerance. The decision still ends within 3 ns of the strobe, well before
* the switches open (about 19 ns at tt). doc/notes/residue-one-step-decision.rst
XCO1 O1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCO2 O2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* the pair's n-well (CS) to substrate, about 300 um2, and its wiring: estimated 60 fF
CWCS CS VSS 60f
.ends kf_residue
