One-shot bench: lost and repeated pulses (reset path mended; state element replaced)
====================================================================================

Seen
  Schematic, oneshot bench (64 codes, one TRIG a 9.5 us slot), mismatch samples:

  - with ngspice's default tolerances, 5 of 9 samples (3 a corner) lost pulses: no FLIP in
    some slots (tt sample 2: slots 54 and 58);
  - with trtol 1, the bench's setting, CI's run gave widths in 27 of 30 runs at tt and 15 of
    29 at ss_cold; at ff_hot FLIP rose again, without a TRIG edge, a few ns after it fell;
  - with trtol 1, reltol 2e-4 and chgtol 1e-16, 12 samples lost no pulse, at 5.7 CPU
    minutes a run (about 8.5 CPU hours for the 90 runs).

Cause, first part: the reset path (a real weakness, mended)
  The comparator's output OUT1 went through a buffer straight onto the flip-flop's RESET_B,
  and the comparator's tail and the ramp's reset switch followed RUN. So the reset ended as
  soon as it had begun: RUN fell, the ramp emptied, the comparator let go and RESET_B rose
  again, a pulse about as short as the flip-flop's own reset delay, under the kit's
  minimum reset pulse width for a slow edge (0.83 ns at 0.5 ns slew in the cell's timing
  file). A runt reset can leave the flip-flop half-cleared.

Fix, first part
  kf_oneshot now ends a pulse in order: the trip sets a reset latch RL = TRP or (RL and RUN)
  (an a21o with its output fed back), which holds RESET_B low until RUN has fallen; then
  the pull-up on RUN returns OUT1 high and RESET_B is released. The control nets carry
  estimated wire loads (5-20 fF). The bench's TRIG is 50 ns high, as in the macro, where FLIP
  clears ARMED at once and TRIG falls a few ns after FLIP rises (a 0.5 us TRIG fell within ns
  of the reset at ff_hot, code 0).

  A failure on the way: one version released the pull-up from EN = RUN or RL (to keep the
  comparator on until the ramp had emptied). In a whole-macro run from a supply ramp the
  latch woke set with RAMP and LEV both at 0 V, the comparator could not clear it, and the
  one-shot stayed in reset: no flip in 25 ms. The pull-up follows RUN again, so TRP and RL
  are low whenever RUN is, whatever state the latch wakes in.

Cause, second part: the flip-flop changed state within single time steps
  With the reset path mended, 2 samples a corner at trtol 1: tt 2 of 2 and ss_cold 2 of 2
  gave all 64 pulses; ff_hot 0 of 2 (FLIP fell with TRIG's falling edge, 61 ns wide, in
  every slot of one sample). The same ff_hot sample run with a 0.1 ns step limit gives one
  clean pulse, which runs until the comparator trips; with the bench's steps the
  flip-flop's slave latch changed state in one 1-2 ns step while its clock was low and its
  reset high, which the cell cannot do. The internal nodes of the kit's logic cells carry
  a few fF, charges under ngspice's charge tolerance (chgtol 1e-14 C), so the step control
  does not see them switch: with chgtol 1e-16 and trtol 1 the ff_hot sample gave all 64
  pulses (w0 0.50 us, w63 3.40 us, smallest step 0.68 ns) at 4.9 CPU minutes a run. Gear
  integration, no device bypass, no xmu and chgtol 1e-15 did not help.

Fix, second part
  The flip-flop is replaced by two set-reset latches of kit gates whose state nodes sit on
  MIM capacitors (1 pF on the run latch), with no gate fed back on itself
  (oneshot-state-latch.rst). With the bench's own tolerances (trtol 1, default charge
  tolerance) and its 50 ns step limit, nominal runs gave one pulse a slot at tt, ff_hot and
  ss_cold (bad_pulses 0), and the 64 widths at the 50 ns and 5 ns step limits agree within
  3.2 ns (tt) and 2.7 ns (ff_hot).

Where it stands
  The rows pulse_min, pulse_max and pulse_monotonic stand in signoff/pending, with the
  bench outside CI (``make oneshot``): the mismatch samples have not been rerun with the
  latch, and at about 400 time points a pulse and 90-100 CPU seconds a run (tt, ff_hot) the
  90 runs are still past CI's time and the plan's 80 points a pulse.

A related open point: the step figure
  tt sample 2 gave step_min -2.83 ns, from the ramp's crossings of 0.25 V: -0.74 ns between
  codes 4 and 5, where about +3.6 ns is expected; with the final cell the same sample gave
  -209 ns (the crossing 127 ns after TRIG at code 22, 72 ns at code 23). When RUN closes the group switches, the
  charge held on the unit drains (at VDD between pulses) lifts RAMP by 0.1-0.5 V at once
  (0.5 V at ff_hot), so a 0.25 V crossing falls inside that step and measures the switches'
  transient rather than the DAC current. A crossing level above the jump, or drains held at
  the ramp's level between pulses, is the next change to the bench or the cell.

