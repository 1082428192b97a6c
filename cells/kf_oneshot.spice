* kf_oneshot: non-retriggerable relaxation one-shot with a 6-bit current DAC, on VDD.
*
* Principle (the kimflip architecture, section 3): a rising edge of TRIG sets the run
* node, RUN (a TRIG edge while RUN is high, or TRIG held high, does nothing:
* non-retriggerable). RUN opens the ramp reset and switches on I0 (13 units) plus the DAC
* (2^i units for each bit whose D_i = 0: the DAC takes ~DELAY) into the MIM ramp capacitor
* C, and a copy of I0 (14 units) into R, the compare level LEV = 14*Iu*R. The
* NMOS-input comparator trips when RAMP crosses LEV and clears the latch, so
*     W = C*LEV/((13 + n)*Iu) = R*C * 14/(13 + n),  n = 63 - DELAY
* W(63) = R*C*14/13, about 5.2 us, W(0) = R*C*14/76 plus the start transients, about
* 0.63 us at typical: Iu (the reference current) and the reference's own R cancel. I0 is
* 13 units, not 15 (63*Iu = 4.85*I0, ratio 5.85 rather than 5.2): R*C spreads 2.0:1 over
* the corners with R of xhigh_po alone, mismatch moves W by about 2% (1 sigma) and the
* comparator adds a fixed delay, which left no window at 5.2
* (doc/notes/oneshot-dac-ratio.rst).
* R is a parallel pair with opposite temperature coefficients, xhigh_po (kf_rxhigh, about
* -2.5e-3/K) and high_po (+0.514e-3/K, which ngspice applies) of 0.206 times its value, so
* R holds within +-0.1% over 0-70 C at each res corner and W at a fixed code follows the
* comparator's delay only (the design review's S1; doc/notes/oneshot-temperature.rst).
* Unit source: two PMOS W/L = 2/20 in series (W/L 1/20 overall, the same as the IBOS input
* diode, 1:1, about 20 nA), Vsg about 1.1 V, moderate-to-strong inversion, 80 um2 of gate:
* 1.6% current mismatch (1 sigma), so the MSB (32 units) against the 31 below it is within
* 0.37 LSB at 3 sigma (a single 1/20 device gave 3%: doc/notes/oneshot-unit-mismatch.rst).
* Each unit is its own instances so that each gets its own mismatch draw.
* Between pulses the unit drains are switched off at the group switches; the gate line IBOS
* stays biased by the reference, so a pulse starts without waiting for the bias. The
* drains sit at VDD between pulses, and their charge lifts RAMP and LEV and pulls IBOS
* down as a pulse starts: the short widths rest on those transients
* (doc/notes/oneshot-point-budget.rst).
* While the search runs (CAL_DONE low) a half unit adds to the ramp, so that code D is as
* wide as code D - 1/2 once frozen (the design review's S2 and T1).
* Headroom: with R flat, LEV follows the reference current, which rises about 1.5:1 from
* 0 to 70 C. At code 63, settled, LEV is 0.77 V at ss_cold (the comparator's tail node then
* at 10 mV: the trip needs 17 mV of overdrive, about 150 ns), 0.98 V at tt and 1.31 V at
* ff_hot; at 70 C with VDD 1.62 V it is 1.09-1.29 V (ss to ff), where a unit stays within
* 3% of its current with its drain up to VDD - 0.3 V, and W(63) at ff, 70 C reads 0.25%
* shorter at 1.62 V than at 1.98 V (probe runs at one code, schematic).
* Diffusions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29), nrd = nrs = 0.29/W (one finger).
.subckt kf_oneshot TRIG D0 D1 D2 D3 D4 D5 CAL_DONE FLIP IBOS VDD VSS

* ---- bias: the IBOS input diode, one unit (two devices in series, as every unit); kf_ref
* sinks about 20 nA from it
xpb   IBOS IBOS PB VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpbs  PB IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* CDEC 10 pF (70 x 70 um) from the gate line to VDD: a pulse start moves the units from
* triode to saturation and their channel charge pulls the line down; CDEC keeps that
* step to a few mV (doc/notes/oneshot-gate-line-kick.rst)
xcd   IBOS VDD sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ---- I0: 13 unit sources into node SI0, switched onto the ramp by MSI0 while RUN
xpi0   SI0 IBOS PI0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis0  PI0 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi1   SI0 IBOS PI1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis1  PI1 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi2   SI0 IBOS PI2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis2  PI2 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi3   SI0 IBOS PI3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis3  PI3 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi4   SI0 IBOS PI4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis4  PI4 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi5   SI0 IBOS PI5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis5  PI5 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi6   SI0 IBOS PI6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis6  PI6 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi7   SI0 IBOS PI7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis7  PI7 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi8   SI0 IBOS PI8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis8  PI8 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi9   SI0 IBOS PI9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis9  PI9 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi10  SI0 IBOS PI10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis10 PI10 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi11  SI0 IBOS PI11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis11 PI11 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi12  SI0 IBOS PI12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpis12 PI12 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* switch: W/L = 1/0.5, a few tens of kohm on, under 50 mV at 0.7 uA (bit 5)
xsi0  RAMP RUNB SI0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- half unit while the search runs (CAL_DONE low): three unit-size devices in series
* (W/L 1/60 overall: 0.656 of a unit's DC current, a DC run at 27 C at each process), on
* the ramp for as long as CAL_DONE is low, between pulses too, where the ramp's reset takes
* its 13 nA (24 nW while searching, nothing once frozen). It makes code D during the search
* as wide as code D - 1/2 once frozen, so "early: keep" ends within half a code of the
* optimum on either side (the kimflip architecture, section 4). Kept in saturation between
* pulses, it gives no charge to the ramp or the gate line as a pulse starts, which the
* DAC's units do (their drains sit at VDD between pulses); that start charge makes a frozen
* code step near the codes the search ends on (36-56) about 1.25 times a unit's DC share.
* So a true half of a unit (four devices in series, 0.489 of a unit's DC current) moved the
* width by only 0.38-0.40 of a code there, and three devices move it by 0.525-0.556 (0.34
* to 0.62 at codes 1, 32 and 63; 0.44-0.60 over codes 36-56 in five mismatch samples at
* ff_hot). Switched with RUN as the units are, the four devices (twice a unit's channel
* area, three inner nodes) sat at VDD between pulses and gave the ramp twice a unit's start
* charge: 0.57-0.78 of a code (doc/notes/oneshot-half-unit-charge.rst).
xph0  SH  IBOS PH0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xph1  PH0 IBOS PH1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xph2  PH1 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* switch: W/L = 1/0.5, on while CAL_DONE is low
xsh   RAMP CAL_DONE SH VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- DAC: bit i is 2^i unit sources into node SDi, switched on while RUN and D_i = 0
* (gate GDi = D_i or not RUN, from a nand2b)
* bit 0: 1 unit
xpd0_0  SD0 IBOS PD0_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds0_0  PD0_0 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsd0  RAMP GD0 SD0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xgd0  D0 RUN VSS VSS VDD VDD GD0 sky130_fd_sc_hd__nand2b_1
* bit 1: 2 units
xpd1_0  SD1 IBOS PD1_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds1_0  PD1_0 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd1_1  SD1 IBOS PD1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds1_1  PD1_1 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsd1  RAMP GD1 SD1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xgd1  D1 RUN VSS VSS VDD VDD GD1 sky130_fd_sc_hd__nand2b_1
* bit 2: 4 units
xpd2_0  SD2 IBOS PD2_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds2_0  PD2_0 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd2_1  SD2 IBOS PD2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds2_1  PD2_1 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd2_2  SD2 IBOS PD2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds2_2  PD2_2 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd2_3  SD2 IBOS PD2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds2_3  PD2_3 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsd2  RAMP GD2 SD2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xgd2  D2 RUN VSS VSS VDD VDD GD2 sky130_fd_sc_hd__nand2b_1
* bit 3: 8 units
xpd3_0  SD3 IBOS PD3_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds3_0  PD3_0 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd3_1  SD3 IBOS PD3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds3_1  PD3_1 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd3_2  SD3 IBOS PD3_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds3_2  PD3_2 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd3_3  SD3 IBOS PD3_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds3_3  PD3_3 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd3_4  SD3 IBOS PD3_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds3_4  PD3_4 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd3_5  SD3 IBOS PD3_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds3_5  PD3_5 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd3_6  SD3 IBOS PD3_6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds3_6  PD3_6 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd3_7  SD3 IBOS PD3_7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds3_7  PD3_7 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsd3  RAMP GD3 SD3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xgd3  D3 RUN VSS VSS VDD VDD GD3 sky130_fd_sc_hd__nand2b_1
* bit 4: 16 units
xpd4_0  SD4 IBOS PD4_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_0  PD4_0 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_1  SD4 IBOS PD4_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_1  PD4_1 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_2  SD4 IBOS PD4_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_2  PD4_2 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_3  SD4 IBOS PD4_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_3  PD4_3 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_4  SD4 IBOS PD4_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_4  PD4_4 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_5  SD4 IBOS PD4_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_5  PD4_5 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_6  SD4 IBOS PD4_6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_6  PD4_6 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_7  SD4 IBOS PD4_7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_7  PD4_7 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_8  SD4 IBOS PD4_8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_8  PD4_8 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_9  SD4 IBOS PD4_9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_9  PD4_9 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_10 SD4 IBOS PD4_10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_10 PD4_10 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_11 SD4 IBOS PD4_11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_11 PD4_11 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_12 SD4 IBOS PD4_12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_12 PD4_12 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_13 SD4 IBOS PD4_13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_13 PD4_13 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_14 SD4 IBOS PD4_14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_14 PD4_14 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd4_15 SD4 IBOS PD4_15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds4_15 PD4_15 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsd4  RAMP GD4 SD4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xgd4  D4 RUN VSS VSS VDD VDD GD4 sky130_fd_sc_hd__nand2b_1
* bit 5: 32 units
xpd5_0  SD5 IBOS PD5_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_0  PD5_0 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_1  SD5 IBOS PD5_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_1  PD5_1 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_2  SD5 IBOS PD5_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_2  PD5_2 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_3  SD5 IBOS PD5_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_3  PD5_3 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_4  SD5 IBOS PD5_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_4  PD5_4 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_5  SD5 IBOS PD5_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_5  PD5_5 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_6  SD5 IBOS PD5_6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_6  PD5_6 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_7  SD5 IBOS PD5_7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_7  PD5_7 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_8  SD5 IBOS PD5_8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_8  PD5_8 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_9  SD5 IBOS PD5_9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_9  PD5_9 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_10 SD5 IBOS PD5_10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_10 PD5_10 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_11 SD5 IBOS PD5_11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_11 PD5_11 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_12 SD5 IBOS PD5_12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_12 PD5_12 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_13 SD5 IBOS PD5_13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_13 PD5_13 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_14 SD5 IBOS PD5_14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_14 PD5_14 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_15 SD5 IBOS PD5_15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_15 PD5_15 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_16 SD5 IBOS PD5_16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_16 PD5_16 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_17 SD5 IBOS PD5_17 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_17 PD5_17 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_18 SD5 IBOS PD5_18 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_18 PD5_18 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_19 SD5 IBOS PD5_19 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_19 PD5_19 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_20 SD5 IBOS PD5_20 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_20 PD5_20 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_21 SD5 IBOS PD5_21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_21 PD5_21 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_22 SD5 IBOS PD5_22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_22 PD5_22 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_23 SD5 IBOS PD5_23 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_23 PD5_23 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_24 SD5 IBOS PD5_24 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_24 PD5_24 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_25 SD5 IBOS PD5_25 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_25 PD5_25 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_26 SD5 IBOS PD5_26 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_26 PD5_26 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_27 SD5 IBOS PD5_27 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_27 PD5_27 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_28 SD5 IBOS PD5_28 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_28 PD5_28 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_29 SD5 IBOS PD5_29 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_29 PD5_29 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_30 SD5 IBOS PD5_30 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_30 PD5_30 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpd5_31 SD5 IBOS PD5_31 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpds5_31 PD5_31 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsd5  RAMP GD5 SD5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xgd5  D5 RUN VSS VSS VDD VDD GD5 sky130_fd_sc_hd__nand2b_1

* ---- ramp capacitor: MIM 28.7 x 28.7 um, about 1.65 pF with its edges: W(63) = R*C*14/13;
* with R 12% above the 2.7 Mohm of xhigh_po alone, C is 12% smaller for the same R*C
xc    RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
* reset: holds RAMP at VSS between pulses; W/L = 1/0.5 empties 1.65 pF from 1 V in < 0.1 us
xmr   RAMP RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- compare level: a copy of I0 (14 units) through R, switched on while RUN
xpl0   SLV IBOS PL0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls0  PL0 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl1   SLV IBOS PL1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls1  PL1 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl2   SLV IBOS PL2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls2  PL2 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl3   SLV IBOS PL3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls3  PL3 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl4   SLV IBOS PL4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls4  PL4 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl5   SLV IBOS PL5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls5  PL5 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl6   SLV IBOS PL6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls6  PL6 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl7   SLV IBOS PL7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls7  PL7 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl8   SLV IBOS PL8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls8  PL8 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl9   SLV IBOS PL9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls9  PL9 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl10  SLV IBOS PL10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls10 PL10 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl11  SLV IBOS PL11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls11 PL11 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl12  SLV IBOS PL12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls12 PL12 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpl13  SLV IBOS PL13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpls13 PL13 IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xslv  LEV RUNB SLV VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* R: xhigh_po w = 0.35, l = 2409 um (17.7 Mohm) in parallel with high_po w = 0.35,
* l = 3653 um (3.64 Mohm): 3.015 Mohm at 27 C (2.569 and 3.439 at res low and high). Over
* 0-70 C (DC runs at 0, 10, 27, 35, 50, 70 C): 3.0154-3.0163 Mohm at nom, 3.4356-3.4410 at
* high, 2.5680-2.5732 at low, within +-0.1%. Parallel, not in series: the kit's xhigh_po
* body falls to zero resistance and below at some 700 V across a 74 um piece, and a series
* pair's middle node, which no junction holds, went there in one mismatch sample (ff_hot,
* CAL_DONE low: the node at -3,619 V, LEV at 4.0 V, FLIP held high for good;
* doc/notes/oneshot-temperature.rst); in parallel both ends of each resistor are LEV and
* VSS. R is 12% above the 2.7 Mohm of the earlier R: with R flat, LEV at ss_cold would
* otherwise fall to 0.68 V, where the comparator's tail had 3 mV and the trip needed 39 mV
* of overdrive (390 ns at code 63).
xrl   LEV VSS VSS kf_rxhigh w=0.35 l=2409
xrh   LEV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3653

* ---- comparator: NMOS input pair (LEV 0.76 V at ss_cold leaves the tail about 10 mV: the
* trip then takes about 17 mV of overdrive, about 150 ns at code 63)
* NMOS bias: one unit, always on, into the NMOS diode NB (20 nA, kept between pulses)
xpnb  NB IBOS PN VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpnbs PN IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xnb   NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* tail: 200 copies of NB (m: the tail's mismatch does not matter), about 4 uA while RUN:
* OUT1 (about 10 fF) slews about 0.4 V/ns through the trip, so the trip does not depend on
* how the simulator steps over OUT1's slow start from VDD (with 0.4 uA the widths moved by
* 4-10 ns between step limits: doc/notes/oneshot-step-limits.rst); 4 uA for up to 5 us a
* pulse is about 15 nW at 400 pulses a second
xnt   TL NB TE VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=200
* tail switch: W/L = 4/0.5, a few mV at 4 uA
xne   TE RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* input pair, W/L = 20/1: weak inversion at 2 uA each (0.1 uA/um), the tail's headroom
* as at 0.2 uA with W/L 4/1
xn1   OUT1 RAMP TL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xn2   PD   LEV  TL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
* PMOS mirror load, W/L = 4/1 (Vsg under 1.2 V at 2 uA): OUT1 falls once RAMP > LEV
xp3   PD PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xp4   OUT1 PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* idle: OUT1 held at VDD while RUN is low (so TRP is low between pulses, whatever state the
* latches wake in). The pull-up must follow RUN: released by a reset latch instead, it let
* that latch wake set with the comparator's inputs both at 0 V and hold the one-shot in
* reset for good.
xpu   OUT1 RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* the trip TRP: OUT1 squared and inverted, the run node's reset
xtr   OUT1 VSS VSS VDD VDD TRP sky130_fd_sc_hd__inv_1

* ---- state: a run node Q and an arm node A, each on a MIM capacitor, each moved only by
* its own set and reset devices while their inputs last, and held between them by a keeper
* of one unit current (20 nA) that the node's own inverter turns the way the node already
* is. The keeper moves Q by 0.9 V in 45 us and A in 9 us, longer than any time step a run
* takes, so neither node can cross over by its own feedback within a step: the state
* changes only as TRIG or the trip drives it, and the simulator follows it over several
* steps (a latch of two kit gates on 1 pF could flip within one step of 10 ns or more:
* doc/notes/oneshot-step-limits.rst).
* Set: S = TRIG and A pulls Q up; RUN's rise clears A, so one TRIG edge gives one pulse
* however long TRIG stays high (non-retriggerable). Reset: TRP pulls Q down; RUN falls,
* the comparator stops and OUT1 returns high, TRP falls with Q at about 0.4 V (tt), and the
* keeper takes Q on to VSS within about 20 us.
* A is set again only while TRIG and RUN are both low.
* Power-up: Q and A sit on capacitors to VSS, so the one-shot wakes idle (RUN low) and
* disarmed; A arms once TRIG and RUN are seen low, so a TRIG already high is no edge.
xsb   TRIG A VSS VSS VDD VDD SB sky130_fd_sc_hd__nand2_1
* set: W/L = 4/0.5, about 0.1 mA at Vsg 1.8 V: Q over the inverter's threshold in about 10 ns
xqs   Q SB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* reset: W/L = 4/0.5, about 0.3 mA at Vgs 1.8 V: Q from VDD to under the threshold in a few ns
xqr   Q TRP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* Q: MIM 22 x 22 um, about 1 pF (45 us for the keeper to move it 0.9 V)
xcq   Q VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* RUNB = not Q, RUN = not RUNB
xqn   Q VSS VSS VDD VDD RUNB sky130_fd_sc_hd__inv_1
xrn   RUNB VSS VSS VDD VDD RUN sky130_fd_sc_hd__inv_1
* keeper of Q: one unit from IBOS while Q is high, one copy of NB's 20 nA while Q is low;
* switches W/L = 1/0.5
xkqp  KQP IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xkqp2 KQS IBOS KQP VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xkqps Q RUNB KQS VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xkqns Q RUNB KQN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xkqn  KQN NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* A: cleared while RUN is high through W/L = 1/4 (about 10 uA: A reaches the nand2's
* threshold some 15 ns after RUN rises, so the set holds until Q is at VDD)
xad   A RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* set while TRIG and RUN are both low: two PMOS W/L = 2/0.5 in series
xaa1  A TRIG AM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xaa2  AM RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* A: MIM 10 x 10 um, about 0.2 pF (9 us for the keeper to move it 0.9 V)
xca   A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xan   A VSS VSS VDD VDD AN sky130_fd_sc_hd__inv_1
* keeper of A, as that of Q
xkap  KAP IBOS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xkap2 KAS IBOS KAP VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xkaps A AN KAS VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xkans A AN KAN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xkan  KAN NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* estimated wire loads of the control nets (about 20 um of metal and the gates they reach,
* 10 fF each; RUN and RUNB run to the seven DAC and level switches, 20 fF)
CWRUN  RUN  VSS 20f
CWRUNB RUNB VSS 20f
CWTRP  TRP  VSS 10f
CWOUT1 OUT1 VSS 5f

* ---- the FLIP driver
xbf   RUN VSS VSS VDD VDD FLIP sky130_fd_sc_hd__buf_2
.ends kf_oneshot
