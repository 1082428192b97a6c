kf_oneshot: a state element that the step control resolves
===========================================================

Seen
  Schematic. The one-shot's state element was a kit master-slave flip-flop
  (sky130_fd_sc_hd__dfrtp_1, D tied high, clocked by TRIG, reset by the trip). In the oneshot
  bench at ff_hot it lost or repeated pulses unless the step was limited to 0.1 ns
  (oneshot-lost-pulses.rst), and in a co-simulated whole-macro run its RUN rose at
  2.51992 ms while TRIG stayed under 0.04 V at every time point: a flip with no trigger.

  A first replacement, two set-reset latches of kit gates with 0.1 pF on each latch node
  and the reset latch RL = TRP or (RL and RUN) kept, gave one clean pulse a slot at tt and
  ff_hot, but its widths moved with the step limit: oneshot bench, tt, 50 ns against 5 ns
  limit, up to 50 ns apart (ff_hot 51 ns), the 50 ns run's pulse ends on a 50 ns grid. At
  the 50 ns limit the saved points show the whole end of a pulse (TRP, RL, the latch, RUN,
  FLIP, the ramp's reset) inside one 9.5 ns step that started with OUT1 at 1.50 V, which the
  comparator's 0.4 uA cannot take below the inverter's threshold in 9.5 ns; in another
  form RL stood at 1.70 V with TRP at 0 V.

Cause (as far as these runs show; not traced iteration by iteration)
  A latch of kit gates is bistable at any time step at which its nodes' capacitors are
  weak against the gates (a step longer than the node's own swing time): both states then
  solve the step's equations. When a long step that contains a trip is rejected by the
  truncation-error test, the retry at a shorter step starts from the rejected (tripped)
  solution and stays in it, and the error test accepts a jump within a step several times
  shorter than the steps before it (its tolerance grows with the jump's own current). A
  gate fed back on itself (RL holding itself through RUN) is such a bistable too. More
  charge alone does not help: the test's tolerance and its error estimate both scale with
  the node's charge; what matters is whether the node can swing inside one step.

Fix
  The state element is now a run latch (QB = a21oi of TRIG, ARM and RQ; RQ = nor2 of TRP
  and QB) and an arm latch (ARM = a211oi of TRIG, ARMB, RQ and TRP; ARMB = not ARM): set
  only by a TRIG edge with ARM high, cleared by the trip, re-armed only once TRIG is low
  and the reset is over, so one pulse a TRIG edge however long TRIG stays high. RUN =
  nand2b(RQ, QB) falls only once both latch nodes have flipped, and the comparator, ramp
  and level run until then, so TRP stays applied until the whole reset has taken place:
  the reset latch RL, the one gate fed back on itself, is gone. QB and RQ each sit on a
  1 pF MIM capacitor (22 x 22 um): a kit gate swings it in about 10 ns, so the latch moves
  only as its inputs drive it through several steps. ARM and ARMB have 0.1 pF. The
  capacitors (RQ and ARM to VSS, QB and ARMB to VDD) make the latches wake cleared as VDD
  rises.

  Six-slot runs at tt (codes 0-5, the oneshot deck cut to 63 us, the same deck at several
  step limits), widths at 50 ns less those at 5 ns: 0.1 pF on QB and RQ with RL, -49 to
  -31 ns; 1 pF with RL, -18 to -2 ns (RL jumped high with TRP at 0 V); 1 pF without RL,
  -3.1 to -1.7 ns, and against 0.5 ns -1.5 to +0.5 ns; 0.5 pF without RL, -3.1 to -1.6 ns.

  The oneshot bench, nominal, trtol 1, 50 ns step limit (schematic): bad_pulses 0 at tt,
  ff_hot and ss_cold, and at ff_hot with mismatch samples 1 and 2 (both lost pulses with
  the flip-flop). The 64 widths at 50 ns and 5 ns agree within 3.2 ns at tt and 2.7 ns at
  ff_hot (the 5 ns run longer at every code, by 1.1-3.2 ns). Power-up with VDD and VHIGH
  ramped from 0 in 10 us, TRIG low: RUN at most 0.12 V and FLIP at most 0.04 V (while VDD
  is under 0.9 V), the latches cleared and armed at the end, at tt, ff_hot and ss_cold and
  at 50 ns and 5 ns step limits. TRIG held high 6 us (longer than the pulse) at tt: one
  pulse a TRIG edge. The slower reset adds to the comparator's fixed delay: W(0) 0.737 to
  0.759 us at tt, 1.032 to 1.093 us at ss_cold; and 35% more time points (ss_cold, 19,254
  to 26,009).

Open
  At 5 ns and 10 ns step limits the widths read 1-4 ns longer than at 0.5 ns and at 50 ns
  (six-slot run: 10 ns +2 to +4, 5 ns +1.3 to +2.5, 2 ns +0.4 to +0.8 against 0.5 ns), so
  the 2 ns aimed at between 50 ns and 5 ns is missed by up to 1.2 ns. The compare level
  LEV starts each pulse at about 1.74 V (the level units' drains, held at VDD between
  pulses, share their charge onto it) and falls back through R: at code 63 it settles to
  0.876 V within about 1 us, at code 0 it is still 1.19 V 0.7 us in, near the trip. At
  5 ns and 0.5 ns its values 0.4 us into a pulse differ by 13.5 mV, while RAMP agrees
  within 0.2 mV. That level kick belongs to the DAC and level branch (the same charge
  step as on RAMP, oneshot-lost-pulses.rst), and it puts W(0) well off the ratio law.
  Without trtol 1 the widths at 50 ns and 5 ns differ by up to 8.5 ns (codes 0-5): the
  comparator's output, a few fF slewed by 0.4 uA, still relies on the tight tolerance.

  Replaced since: in the whole macro the simulator steps 90-190 ns through a pulse, and the
  latch's 1 pF nodes still flipped inside one step there; the state is now two nodes held
  by 20 nA keepers and moved only by their set and reset devices (oneshot-step-limits.rst).
