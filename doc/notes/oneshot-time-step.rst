kf_oneshot bench: widths snapped to the time-step grid
======================================================

Seen
  benches/oneshot.sp at tt (schematic; the signoff run deck, copied and rerun with other
  options and maximum steps), ngspice's default tolerances: the width steps from
  one code to the next read 0 or 50 ns with a 50 ns maximum step and 10 or 20 ns with a
  10 ns maximum step, never the 11-13 ns expected at low codes, so step_min_ns came out
  -5, -0.8 or exactly 0 depending on the step. method=gear or chgtol=1e-17 alone still
  snapped to the grid; any two of the three options of the fix left up to +-10 ns.

Cause (as far as these runs show)
  The comparator's trip, the flip-flop's reset, the ramp's reset and the comparator's
  return all happen within about 10 ns. Between pulses the simulator runs at its maximum
  step, and the whole end of a pulse fitted inside one accepted step: the small internal
  nodes' charge stays under the default chgtol (1e-14 C), so the truncation-error test did
  not reject it, and the pulse end snapped to the grid.

Fix
  .option trtol=1 reltol=2e-4 chgtol=1e-16 in the bench, with a 200 ns maximum step: the
  63 steps at tt then rise smoothly from 11.4 ns to 309 ns, within 0.1 ns of the same run
  with reltol 1e-4. The cost is about 2.5 min of CPU a run, and about 4.2 min once the units
  became two devices each (186 PMOS) with 9.5 us slots, against the 10 s aimed at: 90 runs
  (30 samples at three corners) take about 6 CPU hours.

Open
  The fix is not enough everywhere: `signoff sim signoff/kimflip.toml oneshot --corner
  ss_cold --samples 3` gave step_min_ns = 2.06 in sample 2 (15.7 and 15.1 in the others).
  Its 63 steps, rerun from the same deck, alternate short and long (2.1 then 33.5 ns, 2.6
  then 42.9 ns, 5.0 then 49.7 ns) at codes that are no DAC bit boundaries: single widths
  still move by about 15 ns with the step control, not with the circuit (a reading, not
  yet shown). A bench that resolves the trip without tight tolerances over the whole run
  (for instance fewer, shorter idle stretches, or a width read from RAMP crossing LEV plus
  a separately measured comparator and logic delay) is needed before the 30-sample rows
  can be trusted and run in CI.
