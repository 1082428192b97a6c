kf_oneshot: no window for W(0) and W(63) at a DAC ratio of 5.2
==============================================================

Seen
  By hand, before the first run: with I0 = 15 units and the DAC 63 units (63*Iu = 4.2*I0),
  W(63)/W(0) = 78/15 = 5.2. W = k*R*C spreads from 0.68 (res and cap low, 70 C) to 1.36
  (res and cap high, 0 C) of typical, and the comparator and logic add a nearly fixed
  delay d of about 50 ns. W(0) <= 1.2 us at ss_cold needs R*C <= (1.2 - d)*5.2/1.36 =
  4.39 us; W(63) >= 3.0 us at ff_hot needs R*C >= (3.0 - d)/0.68 = 4.34 us: a window of
  1%, less than the MIM and resistor mismatch alone.

Cause
  The ratio 5.2 only just covers the 2.0:1 spread of R*C with no delay and no margin.

Fix
  I0 is 13 units (63*Iu = 4.85*I0, ratio 76/13 = 5.85) and the level branch is a copy of
  14 units through R, so W = R*C*14/(13 + n), n = 63 - DELAY. A ratio of 5.5 (I0 of 14
  units) was tried first: benches/oneshot.sp (schematic, no mismatch) gave W(0) = 1.14 us at
  ss_cold and W(63) = 3.18 us at ff_hot, 5-6% from the rows, while three mismatch samples
  at tt moved W(63) by 3% (1 sigma): too close for 30 samples. R*C is set so that W(0) at
  ss_cold and W(63) at ff_hot keep about the same margin.

Since the steered DAC
  W(0) no longer rests on the units' start charge (oneshot-start-charge.rst), and the
  ramp carries the array's drains and 40 fF of wire. oneshot bench, schematic, 100 ns step
  limit, trtol 1: with the ramp MIM at 24.2 x 24.2 um, ss_cold gave W(0) 1.110 us nominal
  and up to 1.156 us in three mismatch samples (4% from the row) while ff_hot gave W(63)
  3.397-3.469 us over ten samples (13%). The spread over samples is wider at ss_cold
  (about 4% a sample against 1% at ff_hot). With the MIM at 23.5 x 23.5 um: ss_cold
  W(0) 1.018 us nominal, 0.970-1.101 us over six samples (8% from the row); ff_hot W(63)
  3.276 us nominal, 3.230-3.298 us over six samples (8%). Thirty samples a corner were not
  run (about an hour a corner at two cores): at ss_cold the widest of thirty may come
  within about 3% of the row. tt: W(0) 0.743 us nominal, 0.743-0.755 us over three
  samples; W(63) 4.148 us, 4.109-4.170 us. step_min over the same runs: 9.25-9.81 ns at
  tt, 11.59-13.79 ns at ss_cold, 7.43-7.64 ns at ff_hot.
