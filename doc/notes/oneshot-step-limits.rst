kf_oneshot in the flip path: the pulse's end inside one time step
==================================================================

Seen
  Schematic, the flip-path event bench (flipev: the whole macro with a stand-in logic,
  code 32), tt, its deck as the sign-off tool writes it, rerun with plain ngspice at the
  step limits 2 us and 0.2 us, with the one-shot of two set-reset latches of kit gates on
  1 pF MIM nodes (oneshot-state-latch.rst):

  - 2 us (ngspice without the tool's start-up file): FLIP 1.272 us wide, 171 time points,
    9 CPU s. The saved points hold the whole end of the pulse (OUT1, TRP, RQ, QB, RUN,
    FLIP and the ramp's reset) inside one 95 ns step: TRP reads 0 V at every time point of the run, and the set (ZC_N, TRIG, QB, RQ,
    ARM, RUN, FLIP) inside one 70 ns step;
  - 0.2 us: the run did not finish; its time step fell to about 1e-15 s at 76.2547 us
    (stopped after 153 CPU s).

  With the snubber's kit resistor in the flip switch replaced by an ideal 3.5 kohm (a
  diagnostic copy only), both runs finished: 1.2931 us at 2 us and 1.3166 us at 0.2 us,
  23 ns apart, the end of the pulse again inside one step (85-90 ns) in both, and RES read
  1 in one run and 0.80 V in the other.

Cause
  The crawl is not in the one-shot: in the 0.2 us run the flip switch's snubber node SN
  stood at -781 V at 75.66 us and at -1522 V at 76.25 us, where the step collapsed (the
  kit's xhigh_po model in kf_rxhigh XRSN, the false solution the tool notes warn of); the
  2 us run kept SN between 0.06 and 4.4 V.

  The one-shot's own part (as far as these runs show): during a pulse in the macro the
  simulator takes steps of 90-190 ns (set by the flip's ring and the level's settling),
  and the truncation-error test accepts a step in which a node swings completely when
  that step is shorter than about half of the step before it: the trapezoidal error
  estimate of a jump grows with the capacitor current the jump itself makes, and so does
  its tolerance (their ratio is about 48*trtol*reltol*h1^2/h^2 for a jump in a step h
  after a step h1). A kit gate swings a 1 pF node in about 10 ns, so each latch node could
  flip inside one step, and a rejected step's retry starts from the flipped solution,
  which the latch's own feedback holds at any step longer than about 10 ns.

  A second, smaller part: the comparator's output OUT1 (about 10 fF, 0.4 uA tail) leaves
  VDD over about 150 ns before the trip, its current growing about e-fold every 55 ns with
  the ramp; its charge is near ngspice's charge tolerance, so one 135-155 ns step was
  taken across that growth: 1.27 us into the pulse OUT1 stood at 1.56 V in the 2 us run
  and 1.36 V in the 0.2 us run, and with the state element below the trips still came
  3.7 to 10 ns apart (three variants) while the ramp's crossings agreed within 0.2 ns.

Fix
  - The state is now a run node Q (1 pF) and an arm node A (0.2 pF), each moved only by its
    own set and reset devices while their inputs last (Q: set by a PMOS from
    nand2(TRIG, A), reset by an NMOS from TRP; A: cleared while RUN is high, set while
    TRIG and RUN are both low) and held between them by a keeper of one unit current
    (20 nA, a unit from IBOS up or a copy of NB's current down, switched by the node's own
    inverter). The keeper needs 45 us to move Q by 0.9 V and 9 us to move A, longer than any
    step a run takes: no step can hold a node that crossed over by its own feedback, so the
    state changes only as TRIG and the trip drive it, over several steps. A is cleared
    through a W/L 1/4 device, so the set holds until Q is at VDD.
  - The comparator's tail is 10 times larger (200 copies of NB, about 4 uA while RUN) with
    a W/L 20/1 input pair and W/L 4/1 mirror: OUT1 slews about 0.4 V/ns through the trip
    instead of 0.04, so where a long step leaves OUT1's slow start does not move the trip.
  - benches/oneshot.sp sets Q low and A high at the operating point (.nodeset, the state
    the supply ramp gives): at a DC operating point a node held by a keeper has no defined
    state, and one run found Q at 0.79 V, RUN half on and the first pulse 12 ns long.

  flipev, tt, snubber resistor ideal (diagnostic): FLIP 1.3287 us at 2 us and 1.3274 us at
  0.2 us (1.3 ns apart), 292 and 719 time points; ZC_P, ZC_N and FWD the same (1, 1, 0);
  the end of the pulse now takes 8 points (2 us) and 13 points (0.2 us) of 0.3-3.5 ns
  within 20 ns, with TRP seen at up to 1.76-1.79 V. RES still differs (1 at 2 us; at 0.2 us
  it read 1.80 V until 12 ns after FLIP fell, then 0 V), with LX - VHAR_N = +0.12 V at
  the strobe in both: the residue comparator's own.

  The oneshot bench (trtol 1, 50 ns step limit, nominal, sign-off runs): bad_pulses 0; tt
  w0 0.739, w32 1.333, w63 5.159 us, step_min 8.68 ns; ss_cold 1.045, 1.919, 7.412 us,
  16.46 ns; ff_hot 0.510, 0.873, 3.460 us, 3.07 ns; about 395 points a pulse, 92-105 CPU s.
  The 64 widths at 50 ns and at 5 ns agree within 1.1 ns at tt and 1.0 ns at ff_hot (the
  latch of kit gates: 3.2 and 2.7 ns). W(0) is 20 ns shorter at tt than with that latch.

Open
  - The flipev deck itself (kit snubber resistor) still crawls at 0.2 us: with this
    one-shot, 1,200 points reached only 75.47 us, steps 0.03-0.12 ns, SN at +675 V.
  - Without trtol 1 the oneshot bench's widths at 50 ns and 5 ns still differ by up to
    6.3 ns at tt and 7.0 ns at ff_hot (about 2 ns on average, the 50 ns run shorter): the
    ramp and the level differ by about 1% between the two runs (the bias line's state
    after many pulses: the gate-line kick, oneshot-gate-line-kick.rst), and the level is
    still settling from its kick at the trip for codes under about 40. A level held at
    its value between pulses (7 units always on into 2R, tried) did not help: it then
    misses the bias line's kick that the ramp sees (up to 8.9 ns, and W(0) 20 ns above W(1)).
  - About 395 points a pulse with trtol 1 (270 without), against the plan's 80.
  - At ss_cold the comparator's tail node is near 0 V once the level has settled (LEV
    0.72 V at code 63): the input pair runs on what its subthreshold Vgs leaves, with the
    4 uA tail as with the 0.4 uA one.
