kimflip blocks and their pins
=============================

One leaf SPICE subcircuit a file in ``cells/``; ``top/kimflip.spice`` only wires them, with
the glue cells (sky130_fd_sc_hd) and the synthesised ``kf_ctrl``. Supplies: VRECT 3.0 V
(rectifier output), VHIGH 4.5-5.5 V, VDD 1.62-1.98 V, one ground VSS (also the substrate).
Logic levels named "(VDD)" swing 0/VDD; analog devices are g5v0d10v5 only, with kit MIM
capacitors, poly resistors and diodes.

The macro's pins (``top/kimflip.spice``): the piezo terminals VHAR_P, VHAR_N (VBF = VHAR_P -
VHAR_N); LX, the inductor's far end (the inductor runs from VHAR_P to LX off the core);
VRECT, the rectifier output; the supplies VHIGH, VDD, VSS; the inputs CLK (4 kHz), RST_N,
FLIP_EN (VDD); the outputs DELAY[5:0] and CAL_DONE. It only wires the leaf blocks, the glue
(``top/kf_glue.spice``, four sky130_fd_sc_hd cells) and kf_ctrl, co-simulated in the
whole-macro benches (``benches/cosim/kf_ctrl_cosim.spice``).

Port order of each subcircuit
-----------------------------

============= ==================================================================== =========================
subcircuit    ports, in order                                                      supply
============= ==================================================================== =========================
kf_bridge     VHAR_P VHAR_N VRECT FWD VDD VSS                                      VRECT (S_OUT driver)
kf_zcd        VHAR_P VHAR_N ZC_P ZC_N FLIP IBZ VDD VSS                             VDD
kf_oneshot    TRIG D0 D1 D2 D3 D4 D5 CAL_DONE FLIP IBOS VDD VSS                    VDD
kf_flipsw     FLIP_G LX VHAR_P VHAR_N VRECT VHIGH VDD VSS                          VHIGH
kf_residue    STROBE LX VHAR_N RES VHIGH VDD VSS                                   VHIGH
kf_ref        IBZ IBOS READY POR_N VHIGH VDD VSS                                   VHIGH
kf_rxhigh     R0 R1 SUB (params w, l)                                              device wrapper
kf_ctrl       synthesised from rtl/kf_ctrl.sv, co-simulated in the macro's benches VDD
============= ==================================================================== =========================

Signals
-------

- FWD (VDD, into kf_bridge): 1 while a low-side comparator sees forward current; closes
  S_OUT (its gate swings 0/VRECT from a driver on VRECT).
- ZC_P, ZC_N (VDD, from kf_zcd): rise when VHAR_x > +2 mV (reverse current in the low-side
  device), fall only when VHAR_x < -15 mV (forward current).
- IBZ, IBOS: bias currents. kf_ref sinks a current from each of these nodes (the current
  flows out of the VDD block, through the node, into kf_ref); the VDD block takes it in a
  diode-connected PMOS to VDD and mirrors it. IBZ feeds both comparators of kf_zcd, IBOS the
  one-shot. Nominal 20 nA each.
- TRIG (VDD, into kf_oneshot): a rising edge starts a pulse unless one is running
  (non-retriggerable); TRIG held high gives no second pulse, and a TRIG already high at
  power-up is no edge. FLIP follows TRIG by about 10 ns at tt.
- D0..D5 (VDD): DELAY[5:0]; the width grows with the code (the DAC takes ~DELAY).
- CAL_DONE (VDD, from kf_ctrl into kf_oneshot): low while the search runs; the one-shot then
  adds half a unit of ramp current, so code D is as wide as code D - 1/2 once frozen and the
  search's "early: keep" ends within half a code of the optimum on either side.
- FLIP (VDD, from kf_oneshot): the flip pulse. FLIP_G = FLIP and not KILL drives
  kf_flipsw; FLIP itself is the residue comparator's STROBE, and holds both zero-crossing
  comparators in their reverse state (ZC high) until 15-21 us after it falls.
- STRB (VDD, from the glue into kf_residue's STROBE): FLIP while CAL_DONE is low, so the
  residue comparator decides, and spends its decision's power, only while the search runs.
- STROBE (VDD, into kf_residue): the comparator decides at its falling edge and holds RES
  until the next falling edge.
- RES (VDD, from kf_residue): 1 when V(LX) > V(VHAR_N) at the strobe, the sign of the
  switch current.
- READY (VDD, from kf_ref): high once the reference current exceeds half its value and
  VHIGH exceeds 4.3 V.
- POR_N (VDD, from kf_ref into kf_ctrl): the VDD power-on reset. Low while VDD is below its
  valid level (detected on the VHIGH side with hysteresis) and for at least two clock
  periods after VDD becomes valid; kf_ctrl is reset while RST_N, READY or POR_N is low, so
  its registers start from reset whichever supply comes first.

How each block works
--------------------

What each leaf cell does and why, moved here from the cells' openings; the reason for each
size stays beside its device in the cell.

kf_bridge
~~~~~~~~~

N1/N2 (low side) and P1/P2 (high side, sources on VTOP) are cross-coupled on the piezo
terminals. S_OUT (PMOS, VTOP to VRECT, n-well on VRECT) conducts only while FWD = 1, i.e.
while a low-side comparator sees forward current: with flipping disabled the bridge then
rectifies instead of feeding VRECT back into CP, and during a flip P1/P2 cannot leak VRECT
into the ring. S_OUT's gate swings 0/VRECT from a level shifter and driver on VRECT, so no
terminal pair of S_OUT exceeds VRECT + 0.7 V even with VTOP at -0.7 V.

Currents: the harvester gives at most 60 uA, so the bridge is sized for resistance, not
for current: Ron about 1 kohm at ``|Vgs|`` = 3 V on every path device, which also makes
VHAR_x = -15 mV (the zero-crossing comparator's falling threshold) mean a forward current
of about 15 uA. Junction areas: ad = as = w*0.29 um, pd = ps = 2*(w+0.29) um (one
contacted diffusion strip a side).

kf_zcd
~~~~~~

Each comparator is a PMOS-input pair in weak inversion (inputs VHAR_x against VSS; the
inputs are g5v0d10v5 gates because they see up to VRECT + 0.7 V and down to -0.7 V) with an
NMOS mirror load whose ratio k is switched by the output: the first stage trips where
Ia = k*Ib, i.e. at Vin = -n*Ut*ln(k)::

      ZC low  (forward current): k = 0.968 -> rises when VHAR_x > +2 mV  (reverse current)
      ZC high (reverse current): k = 1.373 -> falls only when VHAR_x < -15 mV (forward current
      of at least 15 uA through the low-side device's 1 kohm)

(n*Ut about 49 mV here: k set from the zcd bench's measured thresholds, +1.9 / -15.1 mV;
with the input path below, +1.86 / -15.77 mV at tt.)
The switched part of the mirror closes the loop regeneratively, so the output snaps.
Input path: VHAR_x reaches the pair's gate G through 230 kohm and a pass device whose gate
is VDD, with a clamp from VSS on G. G follows VHAR_x between about -0.3 V and VDD less a
threshold (1.08 V tt, 0.82 V ss_cold, 1.37 V ff_hot), so a flip (VHAR_x from VRECT to 0) or
an opening that leaves the inductor's current in VHAR_x's clamp (-1.2 V, then -0.7 V) moves
the pair's tail and well by tenths of a volt, not by 1.9 V: the tail, the mirror diode DB
and DA are back within about 4 us of the clamp's end instead of 11 us
(doc/notes/zcd-overload-false-forward.rst).
Qualified by the other terminal: a low-side device conducts forward only while its gate,
the other piezo terminal, is high. While VBF passes through zero both gates are low, the
low-side node is held only by junctions and can sit at -20 mV with nA of displacement
current; without the qualifier that reads as forward current, closes S_OUT and feeds VRECT
into CP (doc/notes/zcd-false-forward.rst). So while the other terminal is below about half
of VRECT (1.38 V tt, 1.59 V ss_cold, 1.35 V ff_hot: the zcd bench) the comparator is held in
its reverse state (ZC high, falling threshold -15 mV) with its first stage discharged. The
hold is taken within 0.2-1.1 us of the other terminal's fall (3 V/us, as in a flip) and let
go 15-21 us after it has risen, so that the other terminal's overshoot at a flip's end does
not let go of it while the flip's undershoot is still in the first stage.
Held during a flip: while FLIP is high both comparators are held in their reverse state the
same way (the hold node OHB pulled to VDD), and let go 15-21 us after FLIP falls. At a flip
from state B the closing takes 50-60 pC from the ring's common mode into LX's capacitance
and snubber, VHAR_P sits 0.3-0.8 V below VSS for the flip's 2 us with the low side feeding
it, and VHAR_N is high, so the qualifier does not hold ZC_P: whether ZC_P then read forward
(and FWD closed S_OUT at the flip's end) depended on the step limit (flipev, tt, state B:
FWD high for 0.31 us after the flip at 2 us, not at 0.2 us;
doc/notes/zcd-flip-common-mode.rst). No forward reading means anything during a flip.
Bias: kf_ref sinks about 20 nA from IBZ; MB takes it as a diode to VDD and mirrors it:
tail 50 nA (x2.5), second stage 20 nA (x1) for each comparator, and a 6 nA NMOS bias VBN
for the input clamps and the qualifiers: about 100 nA for the pair with the output
inverters idle (the zcd bench), within 150 nA.

kf_flipsw
~~~~~~~~~

Back-to-back flip switches M1-M2 with a bootstrapped gate driver, the clamp diodes of LX,
VHAR_P and VHAR_N, and LX's snubber.

Nodes::

      S    common source of M1-M2 = their isolated p-well (in a deep n-well on VHIGH). Never
           held at VSS: it floats while the switches are off, with a one-way clamp (XSCL) that
           keeps it above -0.7 V.
      G    common gate. Off: tied to S by the driver's NMOS (the tie). On: driven to BT.
      BT   bootstrap top plate. Charged from VHIGH through a p+/n-well diode while off; its
           n-well holds every PMOS of the floating driver, so it is their body.
      BB   bootstrap bottom plate. Held at VSS while off (MBB, and MBH whatever VDD does);
           joined to S while on (MBS, gate G, in the S p-well), so Vgs = Vboot*C/(C+Cg) whatever
           S does. BB is also the ground rail of the floating driver; its NMOS sit in a second
           isolated p-well tied to BB.
      N1   the driver's command node (BT/BB rails); N2, N3, N4 its inverter chain; N4 drives
           G's stage: N1 high = switches on.

Control by level, not by pulses: D1 (FLIP_G with its falling edge delayed by one
inverter-and-MIM stage) sinks a few uA from VSS through a VHIGH-gated cascode out of a PMOS
mirror on BT, whose 8x output lifts N1 against a pull-down to BB (a long NMOS, gate BT).
N1 is high exactly while D1 is, and low whenever no current comes: the off state is the
only state of the floating domain without a command, at the operating point, while VHIGH
or VDD ramp and between flips (no latch, nothing to set or miss). The domain takes current
only while D1 is high (about 14 uA for the flip's 2 us, from C_BOOT: 0.35 V of droop).
Power-up: while BT - BB is about 1 V every NMOS of the domain is below threshold, so the
pull-down cannot hold N1; N1 then sits where its capacitances put it. A 20 fF MIM from N1
to BB (4x N1's capacitance to BT) keeps it within 0.2 of BT - BB of BB, and a weak PMOS on
INS (gate BB) carries INS's displacement current instead of the mirror's diode, so the
chain reads off while it first works (G - S stayed under 0.05 V over the ramp, startup
bench, tt, ss_cold and ff_hot, at 2 us and 0.2 us step limits). The command itself needs
VDD valid: D1's slow edge is made by an NMOS discharging its node, so D1 is low while VDD
is below the thick devices' threshold (a PMOS charging it, as before, left D1 at VDD there
and the sink on: doc/notes/startup-floating-driver.rst).
BB is released by MBB (gate NOR(FLIP_G, DL)) as FLIP_G rises, a few ns before D1 rises,
and held again as DL, a slower copy of D1, falls.
Opening delay: FLIP_G falls -> D1 falls (one delay stage) -> the mirror stops -> N1 falls
-> G: 10-25 ns after FLIP_G falls (flip bench, t_open_ns: 17.6-18.0 ns at tt, 24.2-24.8
at ss_cold, 15.5-15.8 at ff_hot), so the residue comparator, strobed by the same falling
edge, decides while the switches still conduct.

Junction areas: ad = as = w*0.29 um, pd = ps = 2*(w+0.29) um per finger (one contacted
strip a side); nrd = nrs = 0.29/w.

kf_ref
~~~~~~

Principle: M1 (one unit) and M2 (four units, K = 4)
in weak inversion carry the same current, set by the PMOS mirror MP1/MP2; M2's source sits
on R (kf_rxhigh), so I = n*Ut*ln(K)/R. The kit's g5v0d10v5 NMOS shows n about 1.7 at
20-30 nA (62 mV across R at 27 C, against 46 mV for n = 1.3), so R is 3.4 Mohm, not the
2.3 Mohm first planned, for about 20 nA a branch at 27 C, 5 V
(doc/notes/ref-slope-factor.rst).
The positive feedback loop gain is 1/(1 + gm*R) = 1/(1 + ln K) = 0.42 in weak inversion.
It cannot run on VDD: Vgs(M1) + Vsg(MP1) at 20 nA reaches 1.6-1.8 V at ss, 0 C.
Outputs: NMOS copies of M1 sink about 20 nA from IBZ and IBOS (the VDD blocks take that
current in a diode-connected PMOS to VDD). READY (VDD level) rises once the reference
current flows and VHIGH exceeds a threshold of 3.8-4.2 V at tt over 0-70 C (the plan:
4.3 V; it must stay below the 4.5 V supply minimum at ss, 0 C:
doc/notes/ref-ready-stack.rst). POR_N (VDD level), kf_ctrl's power-on reset, rises once
VDD has been valid for 0.56-2.35 ms, whichever supply came first (its section below).
Nodes: G = NMOS gate line (M1 diode), PG = PMOS gate line (MP2 diode), S = M2 source.
Diffusions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29), nrd = nrs = 0.29/W (one finger).

kf_rxhigh
~~~~~~~~~

Why: the kit's res_xhigh_po body is a behavioural resistor (r = {... v(t1,t2) ...}, for its
voltage coefficient). ngspice turns such a resistor into a behavioural source, and the
.model resbody's tc1/tc2 are then silently ignored: a plain res_xhigh_po reads the same
value at 0, 25 and 70 C. The kit states, about 25 C::

        tc1 = -1.47e-3/K - 5e-7/K * rs      (rs = sheet value, 2000 ohm/sq at nom: -2.47e-3/K)
        tc2 =  2.7e-6/K^2

How: the kit device is kept as it is (corner res high/low, mismatch, voltage and substrate
coefficients, end resistances, parasitic capacitance) and a series behavioural source adds::

        V_tc = V_kit * (tc1*(T-25) + tc2*(T-25)^2)

so that V(R0,R1) = I * R_kit * (1 + tc1*(T-25) + tc2*(T-25)^2), which is the kit's own
temperature law applied to the kit's own value. tc1 is taken from the same sheet parameter
that sets the body (sw_sky130_fd_pr__res_xhigh_po_rs), so the corner's res high/low moves it
as the kit states. `temper` is read inside the behavioural expression at run time (it does
not work inside .param). The source is a voltage, not a resistor r = {R*(...)}, because
that form is exactly zero at 25 C, which ngspice cannot solve. The source takes no current
of its own and adds no node to SUB; the end (head) resistances, about 0.1 kohm, are given
the body's coefficient, an error below 1e-4 for the lengths used here.
Every xhigh resistor of the project is this wrapper: never instance res_xhigh_po directly.
Check: tests/test_rxhigh_tc.py (values at 0 and 70 C against the stated coefficient).

Ports: R0 R1 the resistor ends, SUB the substrate (VSS). Parameters w, l in um as in the kit
(w = 0.35, 0.69, 1.41, 2.85 or 5.73).
