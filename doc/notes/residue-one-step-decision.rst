residue: the comparator took its decision within one time step
==============================================================

Seen
  Schematic, tt, the flip bench (benches/flip.sp) run with the trapezoidal rule instead of
  Gear, the level-controlled flip switch driver: RES read 0, 0, 0, 1, 0 at the widths 1.95,
  2.05, 2.15, 2.25, 2.35 us, while the current at the opening was +10.6, +5.2, -0.3, -5.7,
  -10.8 mA (RES = 1 is expected for a positive current). With Gear the same cells read 1, 1,
  1, 0, 0. In a scratch run at 1.95 us (saving the comparator's nodes) the first step after
  EV rose was 0.66 ns long, and in it the tail closed, CS, P1, P2 and O1 rose to 4.2 V and
  the latch settled with O1 high, against an input of V(LX) - V(VHAR_N) = +35 mV that
  favours O2. The review of the first landing saw P1, P2 and CS reverse at every step in
  the whole macro.

Cause
  The StrongARM's outputs carried 5 fF of wire and their own device capacitance, about
  15 fF, against a 1.5 mA tail: the whole regeneration lasts tens of ps and moves about
  0.05 pC, near ngspice's charge tolerance. The step control then has nothing that forces
  a point inside the decision, and which side wins is decided by the Newton solution of
  one long step, not by the input.

Fix
  A matched 50 fF MIM (5 x 5 um) on each output, O1 and O2 (XCO1, XCO2 in
  cells/kf_residue.spice): the regeneration takes about 1 ns and moves 0.2 pC, which the
  step control resolves. The flip bench at tt with the trapezoidal rule then reads RES 1, 1,
  1, 0, 0 (current at the opening +10.6, +5.2, -0.3, -5.7, -10.8 mA), the same as Gear. The
  decision still ends within a few ns of the strobe, before the switches open (19 ns at tt).
  The offset budget (3 sigma <= 5 mV) is not re-measured with the added capacitors: their
  mismatch adds to the latch's share, which the input pair's gain divides.

  The offset with these capacitors is measured in the complementary comparator's resoff runs
  (doc/notes/residue-complementary-inputs.rst).
