* kf_flipsw: back-to-back flip switches with bootstrapped driver, clamps and LX snubber
.subckt kf_flipsw FLIP_G LX VHAR_P VHAR_N VRECT VHIGH VDD VSS

* ================= main switches =================
* R(M1)+R(M2) about 3.0 ohm at ss, 70 C, Vgs 4.1 V (1.5 ohm each, plain ngspice op run in the
* scratch folder): W = 30 x 50 um = 1.5 mm each at L 0.5 um. Matching does not matter: m=30.
* Flip bench, schematic: 3.02 ohm with the 0.4 ohm of wiring at 40.7 mA (tt, Vgs 4.6 V),
* 3.19 ohm at ff_hot (70 C).
XM1 LXI G S S sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 m=30 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058
XM2 VNI G S S sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 m=30 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058
* estimated wiring resistance (marked estimate): LX pad to M1 and VHAR_N pad to M2, wide
* metal 3/4 straps about 300 um long, 0.2 ohm a side; S between the arrays is shared metal.
RWLX LX LXI 0.2
RWVN VHAR_N VNI 0.2
* Deep n-well junctions: the kit's junction parameters (sky130_fd_pr__model__parasitic__
* diode_pw2dn and _ps2dn: area and sidewall capacitance with their corner factors, grading,
* saturation currents, breakdown) in the two models at the end of this cell, without the
* kit cells' series resistance of 900e-12 ohm per unit area: with it the cells' current in
* this ngspice build is quantised (a ramp from -4 to 0 V over 1 us read -0.98 nA, then 0,
* where the junction's 1.15-1.86 pF carry 4.6-7.4 uA), and that noise held the whole
* macro's step at 3 ns after a clock edge (doc/notes/flipsw-dnw-diode-noise.rst). The
* junctions are reverse biased in every state (S, BB <= VRECT + 0.7 V < VHIGH; VSS <
* VHIGH); their role is their capacitance and leakage.
* S p-well / deep n-well junction (anode p-well, cathode DNW on VHIGH): estimated well area
* 2 x (30 fingers x 2 um pitch x 52 um) plus MBS and the tie, about 7000 um2, perimeter 400 um.
DDPW S VHIGH kf_pw2dn area=7000 pj=400
* BB p-well (floating driver's NMOS) in the same deep n-well: about 200 um2
DDPWB BB VHIGH kf_pw2dn area=200 pj=60
* deep n-well / substrate (anode VSS, cathode DNW): estimated 9000 um2, perimeter 420 um
DDSDN VSS VHIGH kf_ps2dn area=9000 pj=420
* S's lower clamp: an n+ diffusion on S in the substrate (a gate-off NMOS, drain on S, 20 um2
* of junction) that conducts once S falls 0.6 V below VSS. Without it the ringing of the
* drains after an early opening pumped the floating S (and G with it) down to -10 V through
* M1/M2's drain junctions (sweep bench, code 0, tt): doc/notes/flipsw-s-pumped-down.rst.
* One-way only: S is never pulled towards VSS from above.
XSCL S VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=20 as=0.58 pd=24 ps=4.58 nrd=0.145 nrs=0.145
* estimated wire load of G (gate strap across both arrays) and of S
CWG G VSS 0.3p
CWS S VSS 0.3p

* ================= bootstrap =================
* C_BOOT 80 pF (4 x 100 um x 100 um, about 20 pF each): Cg of M1+M2 is about 7 pF, so the
* gate gets Vboot*80/87 = 0.92 of the bootstrap voltage.
XCB1 BT BB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCB2 BT BB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCB3 BT BB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCB4 BT BB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* estimated bottom-plate (BB) load: metal 3 over substrate under 40000 um2, about 1.5 pF
CWBB BB VSS 1.5p
* charge diode VHIGH -> BT (p+ at VHIGH in BT's n-well): refills the ~30 pC a flip takes
* within about 0.2 us; while on it is reverse biased by S (BT - VHIGH = S - drop <= 3.7 V).
* Drawn as a gate-off PMOS (gate and body on BT) whose VHIGH-side junction is the diode
* (the kit's diode cell stalls the transient, doc/notes/flipsw-kit-diodes.rst).
XDCH VHIGH BT BT BT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=200 as=2.9 pd=60 ps=20.58 nrd=0.029 nrs=0.029
* BT's n-well to substrate (400 um2, perimeter 80 um, always reverse biased): the kit's
* ps2nw junction without its series resistor, as the deep n-well junctions below
DNWB VSS BT kf_ps2nw area=400 pj=80
* BB to VSS while off: W/L 20/0.5 at Vgs = VDD pulls BB down in a few ns and carries the
* recharge current (about 10 mA peak); off (gate 0) while BB follows S up to 3.7 V.
XMBB BB BBG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
* BB's hold without VDD: W/L 4/20, gate VRECT, about 40 uA. MBB needs VDD's logic, so while
* VDD is off or ramping BB (and with it BT, N1-N4 and INS through the bootstrap) would float
* on capacitance and junctions alone, lifted by C_BOOT's charging current as VHIGH ramps
* (80 pF at 0.5 V/us: 40 uA; with W/L 0.42/20, 4 uA, BB rose to 0.6-0.9 V and the supply ramp
* took 3,100 time points, startup bench, tt). During a flip it takes about 40 uA from S
* through MBS, some 80 pC of the ring's 50 nC. Gate on VRECT, not VHIGH: BB dips to -0.3 V
* for a ns as G's charge leaves BT at the closing, and VHIGH - BB would pass 5.5 V at ff_hot
XMBH BB VRECT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* BB joined to S while on: gate G (follows S + Vboot), body S; W 40 um so that the gate
* current of M1-M2 returns through it with under 50 mV of drop.
XMBS BB G S S sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0073 nrs=0.0073

* ================= floating driver (rails BT / BB) =================
* command mirror: diode W/L 1/0.5, output 8 x 1/0.5 (8x): the sink's 2.6-6.5 uA (ss_cold to
* ff_hot) less XMPU's 0.8-1.0 uA gives 14-44 uA into N1, at least twice what the pull-down
* takes (7.0-10.9 uA); short channels keep INS's load small, so the mirror stops within a few
* ns of its sink (W/L 2/1 devices took 14 ns)
XMPSD INS INS BT BT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPSM N1 INS BT BT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* INS's pull-up: two PMOS W/L 0.42/20 in series, gate BB, 0.8-1.0 uA at Vsd 1 V (ss_cold to
* ff_hot, plain ngspice op run): while BT - BB is small it is the widest-open path to INS
* (Vsg = BT - BB against the diode's few 100 mV), so INS's displacement current as BT ramps
* comes through it and not through the mirror's diode (which copied it 4x into N1 and closed
* the switches for 0.3 us, startup bench, tt); when the sink stops it lifts INS with the diode
* (a single one brought the opening 2.7 ns earlier at tt). Off, INS sits at BT and it
* carries nothing.
XMPU1 INS BB NPU BT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMPU2 NPU BB BT BT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* N1's pull-down: one NMOS W/L 0.42/20, gate BT: 9.3 uA at BT - BB = 4.5 V (tt), 7.0 at 4.0 V
* (ss_cold), 10.9 at 4.95 V (ff_hot): holds N1 at BB without a command and takes N1 (with
* XCN1) down in about 6 ns when the mirror stops (two in series, half the current, left the
* opening at 28.6 ns at tt with XCN1)
XPD1 N1 BT BB BB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* N1's hold while BT - BB is small: MIM 3 um x 3 um, about 20 fF, N1 to BB. N1's other
* capacitance (mirror drains in BT's n-well, XIVP's gate) is about 5 fF to BT, so with no
* current N1 follows BB, not BT, as BT - BB grows: G - S 0.013-0.045 V over the ramp
* (startup bench, tt, ss_cold, ff_hot; without it 1.06 V at tt). An NMOS gate of W/L 2/2
* in its place (12 fF only above threshold) still let N1 rise to 0.6 of BT - BB at ff_hot,
* and G - S reach 1.06 V.
XCN1 N1 BB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* inverter N1 -> N2 (N2 high = off)
XIVP N2 N1 BT BT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XIVN N2 N1 BB BB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* buffer chain N2 -> N3 -> N4 (taper about 6 a stage)
XBCP N3 N2 BT BT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XBCN N3 N2 BB BB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XBEP N4 N3 BT BT sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024
XBEN N4 N3 BB BB sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048
* gate stage: PMOS BT -> G (W 80 um: about 8 mA, so 7 pF rise by 4.5 V in about 5 ns);
* tie NMOS G -> S (W 40 um; body S; it both opens the switches and holds them off)
XGP G N4 BT BT sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036
XGN G N4 S S sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0073 nrs=0.0073
* (no resistive G-S tie: a 2 Mohm kf_rxhigh here stalled the transient at every opening,
* doc/notes/flipsw-kit-diodes.rst; G is held by Cgs at S while BT-BB is below a threshold,
* and by XGN once the chain works)

* ================= level crossing VSS -> floating (command current sink) =================
* Switch (gate D1, VDD level) W/L 0.42/4: 2-7 uA over the corners, under a cascode whose
* gate is VCG, a diode drop below VHIGH: the cascode's drain follows INS up to BT (<= 9 V),
* its Vgd stays within 5.5 V.
XMSS1 YS D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMSS2 INS VCG YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* VCG: VHIGH through a p+/n-well junction (a gate-off PMOS, as XDCH) onto 0.2 pF of MIM; it
* carries only the node's leakage, so VCG sits about 0.18 V below VHIGH (harvest bench,
* ff_hot). With the gate on VHIGH itself the cascode's gate-to-body voltage was VHIGH,
* 5.5 V at ff_hot, no margin at all:
* the harvest bench read 5.5036 V where the 2 us step limit let VHIGH overshoot the end of
* its ramp by 3.6 mV (doc/notes/residue-gate-ratings-ff.rst). The gate's coupling to INS
* (about 2 fF against 0.2 pF) lifts VCG by at most 50 mV.
XDCG VHIGH VCG VCG VCG sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=5 as=0.29 pd=10 ps=2.58 nrd=0.29 nrs=0.29
XCCG VCG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ================= command logic (VDD, sky130_fd_sc_hd) =================
* CJ*: 3 fF on each hd output, its drain junctions and local wire (the kit's cell netlists
* carry no junction areas)
* one delay stage: an hd inverter (FB = not FLIP_G), a g5v0d10v5 inverter (PMOS W/L 1/0.5,
* NMOS 0.42/0.5) into MIM, and an hd buffer: D1 follows FLIP_G's rise within a few ns (the
* PMOS charging 120 fF) and its fall one stage later (the NMOS discharging it: D1 falls
* 4.3 ns after the strobe at tt, 8.8 at ss_cold, 2.7 at ff_hot), so that the switches open
* 10-25 ns after FLIP_G falls (the level driver adds 11-15 ns of its own after D1; with the
* pulsed latch of before, 150 fF gave 13.8 ns at tt but 8.9 ns at ff_hot:
* doc/notes/flipsw-opening-delay-ff.rst). The slow edge is the NMOS's, so that while VDD is
* below the thick devices' threshold (power-up) DB stays at VSS and D1 low: the sink cannot
* be commanded before VDD is valid (the PMOS-made slow edge of before left DB low there and
* D1 at VDD, doc/notes/startup-floating-driver.rst). (RC stages of kf_rxhigh here stalled
* the transient at the fast edges of kf_oneshot's FLIP: doc/notes/flipsw-rxhigh-delay.rst.)
XB0 FLIP_G VSS VSS VDD VDD FB sky130_fd_sc_hd__inv_1
CJFB FB VSS 3f
XD1P DB FB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XD1N DB FB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XCD1 DB VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XB1 DB VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_1
CJD1 D1 VSS 3f
* BB is held at VSS (MBB) except while FLIP_G or DL is high: released as FLIP_G rises;
* held again as DL falls, so that BB, and BT with it, is on its way to VSS while S falls
* after the opening (one stage later, BT - S reached 6.2 V at a late opening:
* doc/notes/flipsw-late-opening-island.rst). DL is FLIP_G with its fall delayed by a stage
* like D1's but slower (NMOS W/L 0.42/1: 7.9 ns after the strobe at tt, 15.8 at ss_cold):
* MBB pulls BB, and S with it through MBS, while the switches still conduct; taken from D1
* (4.3 ns at tt, 2.5 at ff_hot) that pull came while the residue comparator was still
* resolving at ff_hot (BB fell 0.13 V during its regeneration, flip bench, 2.05 us), so DL
* keeps the re-hold where it was before D1 was made faster. Like D1, DL is low while VDD is
* below the thick devices' threshold. BBG = not (DL or FLIP_G), from FB through the gate's
* inverted input.
XD2P DC FB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XD2N DC FB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XCD2 DC VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XB2 DC VSS VSS VDD VDD DL sky130_fd_sc_hd__buf_1
CJDL DL VSS 3f
XNB DL FB VSS VSS VDD VDD BBG sky130_fd_sc_hd__nor2b_1
CJBBG BBG VSS 3f

* ================= clamps (100 mA each, guard-ringed in layout) =================
* n+/p-sub to VSS and p+/n-well to VRECT on each of LX, VHAR_P, VHAR_N. Each is drawn as
* a gate-off MOS (gate = source = body on the rail) whose drain junction is the clamp
* diode: the kit's stand-alone diode cells (diode_pw2nd_05v5, diode_pd2nw_05v5) give
* quantised currents (steps of about 0.1-1.5 mA) and stall the transient in this ngspice
* build (doc/notes/flipsw-kit-diodes.rst), while the MOS junction model is the same
* junction and converges. Drain junction 2500 um2 each, 5.7 x the switch's drain junction
* (30 x 14.5 = 435 um2), perimeter 400 um; w 200 um of gate gives the clamp a channel path
* too once the pad passes the rail by a threshold. Drawn as 20 fingers of 10 um (m=20), each
* with its own body contact: the kit's model puts a fixed 50 ohm body network behind every
* device's junctions whatever its size, so one 200 um device clamped 40 mA through about
* 50 ohm (VHAR_N at -1.1 V, LX at VRECT + 1.8 V after an early opening at ff_hot) and the
* floating S, caught between two such junctions, held the step at 20 ps; 20 fingers give
* 2.5 ohm (doc/notes/flipsw-clamp-body-resistance.rst). Each sits in its own guard ring
* (p+ ring to VSS around the n-type clamps, n+ ring to VRECT around the p-type ones) so that
* injected carriers stay local.
XCLN1 LX VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=20 ad=125 as=2.9 pd=20 ps=20.58 nrd=0.029 nrs=0.029
XCLP1 LX VRECT VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=20 ad=125 as=2.9 pd=20 ps=20.58 nrd=0.029 nrs=0.029
XCLN2 VHAR_P VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=20 ad=125 as=2.9 pd=20 ps=20.58 nrd=0.029 nrs=0.029
XCLP2 VHAR_P VRECT VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=20 ad=125 as=2.9 pd=20 ps=20.58 nrd=0.029 nrs=0.029
XCLN3 VHAR_N VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=20 ad=125 as=2.9 pd=20 ps=20.58 nrd=0.029 nrs=0.029
XCLP3 VHAR_N VRECT VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=20 ad=125 as=2.9 pd=20 ps=20.58 nrd=0.029 nrs=0.029

* ================= LX snubber =================
* 3.5 kohm in series with 15 pF (2 x 61 um x 61 um MIM): against LX's few pF on 47 uH (Z
* about 4 kohm at 13 MHz) it damps the ring to Q <= 0.5. The resistor is high_po (325 ohm/sq,
* w 5.73 l 60.4: 10.6 squares and one 59 ohm head): a linear model. The xhigh_po body is a
* behavioural resistor whose model has a false solution of hundreds of volts; at an early
* opening SN ran to -1522 V and the step collapsed (doc/notes/flipsw-snubber-false-solution.rst).
XRSN LX SN VSS sky130_fd_pr__res_high_po w=5.73 l=60.4
XCSN1 SN VSS sky130_fd_pr__cap_mim_m3_1 w=61 l=61
XCSN2 SN VSS sky130_fd_pr__cap_mim_m3_1 w=61 l=61
* estimated wire load of LX (pad, strap and clamp wiring)
CWLX LX VSS 0.5p
* ================= deep n-well junction models =================
* the kit's pw2dn and ps2dn junctions (areas in um2, perimeters in um, as the kit's cells
* take them), series resistance and high-injection knee left out (see DDPW above)
.model kf_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30
.model kf_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ eg=1.17 xti=1.0 tref=30
.model kf_ps2nw d level=3 tlevc=1 area=1e12
+ cj={9.155e-005*1e-12} mj=0.4509 pb=0.5348
+ cjsw={5.822e-010*1e-6} mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-018 jsw=4.94e-018 n=1.0791 bv=16.848 ibv=0.00106
+ eg=1.17 xti=5.2 tref=30
.ends kf_flipsw
