* kf_ref: nanoamp beta-multiplier reference on VHIGH, with start-up and READY
.subckt kf_ref IBZ IBOS READY POR_N VHIGH VDD VSS

* ---- core: K = 4 weak-inversion pair; W/L = 2 keeps 20 nA in weak inversion (a W/L of 10
* changed the current by under 2%); L = 5 um for low DIBL and small Vgs mismatch (50 um2).
xm1  G   G   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* M2: four separate units of M1's size (K = 4), each with its own mismatch draw
xm2a PG  G   S   VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xm2b PG  G   S   VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xm2c PG  G   S   VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xm2d PG  G   S   VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* R: w = 0.35 um (2 kohm/sq, about 7.4 kohm/um), l = 460 um gives about 3.4 Mohm at 27 C
xr   S   VSS VSS kf_rxhigh w=0.35 l=460
* PMOS mirror 1:1: W/L = 0.1 (2/20) puts 20 nA in moderate inversion (Vsg about 1.1 V),
* long L for output resistance since M1's and M2's drains sit at different voltages
xmp1 G   PG  VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmp2 PG  PG  VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---- start-up, switches itself off: CX holds X at VSS while VHIGH ramps, so MS (a weak,
* long PMOS: a few uA at most) pushes current into G; once the loop runs, MP4 (a copy of the
* reference current) charges X to VHIGH and MS stays off; no static current after that.
xms  G   X   VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmp4 X   PG  VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* CX 0.2 pF: X moves by < 0.1 V through MS's gate-drain overlap on a 100 us ramp
xcx  X   VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- bias outputs: one M1 unit each sinks about 20 nA (1:1 with M1)
xmz  IBZ  G  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xmo  IBOS G  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* ---- READY. VT: a half-size PMOS copy (about 10 nA) into a stack of three PMOS diodes, each
* in its own n-well tied to its source (an NMOS stack on the common substrate failed: body
* effect, doc/notes/ref-ready-stack.rst). VT is about 3.2 V at 27 C; MPV conducts once
* VHIGH - VT > |Vtp|, i.e. VHIGH above about 3.8-4.2 V. Then MPZ (a copy of the reference
* current) outweighs MNZ (half a copy) and Z rises to VHIGH. With no reference current MPZ
* gives nothing and MNZ/CZ keep Z low.
xmp5 VT  PG  VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* stack: two narrow long diodes (W/L = 1/48, about 1.1 V each) and one wide (W/L = 1/4,
* about 1.0 V) set the trip between the supply minimum 4.5 V and about 3.8 V
xd1  T3  T3  VT  VT  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xd2  T2  T2  T3  T3  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xd3  VSS VSS T2  T2  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* MPV: W/L = 2/1, wide and short so that its threshold, not its size, sets the VHIGH trip
xmpv A   VT  VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmpz Z   PG  A   VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* MNZ: half of M1 (W 5 against 10): the "half its value" comparison
xmnz Z   G   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
* CZ 20 fF: keeps Z at VSS while nothing drives it at power-up, small so that the net 10 nA
* lifts Z within about 10 us once the trip is passed
xcz  Z   VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* cascode, gate on VT, as the POR branch's: ZN stops at VT less a threshold (2.2-2.7 V), so
* the inverter's gate no longer sees VHIGH (5.44 V at ff_hot without it)
xczn Z   VT  ZN  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* CZN 18 fF: keeps ZN at VSS while nothing drives it (VHIGH absent)
xczc ZN  VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* level shift down: a thick-oxide inverter on VDD; ZN is above VDD when high, so its PMOS
* is off; W/L small, it switches once per power-up
xmpi ZB  ZN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmni ZB  ZN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* READY driven by a logic inverter on VDD; 5 fF: its output junctions and local wire
xinv ZB  VSS VSS VDD VDD READY sky130_fd_sc_hd__inv_1
cjrdy READY VSS 5f

* ---- POR_N: kf_ctrl's VDD power-on reset, on the VHIGH side with the reference's currents
* Low while VDD is under the detector's
* trip, and for a delay after it; falls again when VDD drops under the trip less its
* hysteresis. Trip (VDD rising / falling): 1.51 / 1.34 V at ss, 0 C; 1.10 / 0.91 V at ff,
* 70 C. POR_N rises 0.56-2.35 ms after VDD reaches 1.62 V (corners at 0 and 70 C, and 10
* mismatch samples at ff_hot and at ss_cold), so at least two clock periods (2 x 250 us)
* (benches/ref.sp; doc/notes/powerup-por.rst). Static current once VDD is valid: the
* detector's quarter current and two sinks of 0.3-0.8 nA (0.031 uW more at tt, 27 C).
* Ratings: no device takes the whole of VHIGH. NMOS cascodes with their gate on VT (the
* READY stack's top, 3.0-3.4 V) keep every node that swings to VHIGH (DV, HI, DL, DT) off
* the gates and drains of the devices below them, whose nodes (DVN, HIN, DLN, DTN) stop at
* VT less a threshold (2.2-2.7 V); the logic that makes RST runs on MR, about 2.1 V. The
* largest gate voltage is XNS's gate to drain, VHIGH less G (4.9 V at ff, 70 C, 5.5 V).
* Detector: XNVA (gate on VDD) sits on the diode XNVB, so VDD must exceed Vgs(A) + Vgs(B)
* (A with body effect) at the load current to pull DVN down: DVN is high while VDD is
* invalid. Load: four units of MP1's size in series, about a quarter of the reference
* current (3.5-7 nA); equal units because the kit's widths are not linear.
xpl1 PL1 PG  VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl2 PL2 PG  PL1   VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl3 PL3 PG  PL2   VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl4 DV  PG  PL3   VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* cascodes W/L 0.42/0.5, the smallest: they carry nA, and their small gate capacitance
* limits what a swing of DV, HI, DL or DT couples into VT
xcv  DV  VT  DVN   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* XNVA W/L 4/1 and XNVB 10/1: wide and short so that the two gate drops at a few nA stay
* under the supply minimum at ss, 0 C (1.51 V; W/L 1/4 each gave 1.88 V); 4 and 10 um2
* keep their mismatch to a few mV (sigma of the trip about 9 mV)
xnva DVN VDD DS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xnvb DS  DS  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* hysteresis: while DVN is high (VDD invalid) XNH passes one unit of the reference current
* (MP1's size, 15-31 nA) into DS, which lifts DS and so the trip by 0.17-0.2 V; it flows
* only while VDD is invalid. HIN: DS while VDD is invalid, about 2.3 V while it is valid.
xph  HI  PG  VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xch  HI  VT  HIN   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xnh  HIN DVN DS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* MR, the supply of RST's inverter: a follower from VT with a sink of W/L 1/20 from G
* (0.3-0.8 nA), about 2.1 V; CMR 0.2 pF gives RST's edges their charge (without it MR fell
* to 1.2 V at RST's rise and RST fell back: doc/notes/powerup-por.rst)
xmr  VHIGH VT MR   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmrs MR  G   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xcmr MR  VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* RST = not HIN, on MR (PMOS in its own n-well on MR): MR while VDD is invalid, 0 V while
* it is valid. The switches take RST, a clean 0 V, and empty to VSS through cascodes (switches
* with their source on DS dumped the capacitor's charge into the detector, which chattered:
* doc/notes/powerup-por.rst). With no reference current yet, VT, MR and RST are low and the
* capacitors hold DL and DTN at VSS: POR_N low.
xpr  RST HIN MR    MR    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnrs RST HIN VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* delay: four units in series (a quarter of the reference current, as the detector's load)
* charge CD from VSS; while RST is high XNR takes that current instead
xpd1 PD1 PG  VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd2 PD2 PG  PD1   VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd3 PD3 PG  PD2   VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4 DL  PG  PD3   VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* CD 31 x 31 um (about 1.9 pF): the shortest delay, ff at 70 C with the most current, the
* lowest end level and cap low, is 0.56-0.75 ms with mismatch, above two clock periods; ss
* at 0 C gives 2.0-2.35 ms
xcd  DL  VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* XNR W/L 0.42/20: empties CD in about 7 us, slowly enough that the swing couples little
* into VT through XCL
xcl  DL  VT  DLN   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xnr  DLN RST VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* end of the delay: XPT, a copy of the READY stack's top diode (own n-well on its source
* DL), gate on the stack's tap T3 (1.93-2.19 V), conducts once DL is about one stack diode
* above T3 (2.8-3.2 V: independent of VHIGH, as the delay must be); it then outweighs XNS
* (W/L 1/20 from G, 0.3-0.8 nA) and lifts DT. XNS also holds DT at VSS during the delay.
xpt  DT  T3  DL    DL    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xns  DT  G   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* DTN follows DT up to about 2.3 V; XNT (slow, as XNR) pulls it and DT down while RST is high
xctc DT  VT  DTN   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xnt  DTN RST VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* CT 18 fF: keeps DTN at VSS while nothing drives it (VHIGH absent)
xct  DTN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* level shift down as for READY: a thick-oxide inverter on VDD; DTN (0 to about 2.3 V) is
* above VDD when high, so its PMOS is off
xmpp PB  DTN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmnp PB  DTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* XNPU passes VDD to PB while RST is high (up to about 1 V), also below the thick PMOS's
* threshold (about 1 V), so POR_N is low from the VDD where the kit inverter works
xnpu VDD RST PB  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* POR_N driven by a logic inverter on VDD, as READY; 5 fF: its output junctions and wire
xpor PB  VSS VSS VDD VDD POR_N sky130_fd_sc_hd__inv_1
cjpor POR_N VSS 5f
.ends kf_ref
