Whole-macro transient: the time step collapsed on the flip switch's floating nodes
==================================================================================

Seen
  Schematic, tt. The whole-macro deck (benches/harvest.sp) ran for more than 12 CPU minutes
  without reaching 1 ms of simulated time. Taking one block out at a time (the others
  kept) found kf_flipsw: alone and idle (FLIP_G low, supplies at DC), it took minutes for
  1 ms while every other block took 8-10 s with about 512 time points. In a 0.3 us window
  the step was 20 ps and the current of the VHIGH source changed sign at every step
  (18 mA peak to peak): the trapezoidal rule's own ringing.

Cause
  Between flips the bootstrap driver's rails (BT, BB), the common source S and the
  latch inside them are tied to the rest of the circuit only through capacitors and
  reverse-biased well junctions carrying pA. On such nodes the trapezoidal rule is
  undamped, and its alternating error keeps the local truncation estimate high, so the
  step controller keeps cutting the step.

Fix
  Simulator settings for every bench, in signoff/kimflip.toml ([spice] options):
  rshunt = 1e12 (1 Tohm from every node to ground, 1 pA per volt: below the junction
  leakage it sits beside, so no figure moves) and xmu = 0.45 (the trapezoidal rule damped
  slightly; 0.5 is undamped). With both, the idle block ran 1 ms in 7 s with 523 time
  points; with either alone it still stalled. Gear integration was not used for the whole
  macro: it makes the synthesised logic's flip-flops take wrong states
  (doc/notes/ctrl-spice-timestep.rst).

Second finding: the compatibility mode
  The harvest bench then still ran past 60 CPU minutes under the sign-off tool while the
  same deck in plain ngspice was much faster. The tool's start-up file selects ngspice's
  HSPICE compatibility mode (ngbehavior hsa): with it, the first 2.4 ms of the harvest deck
  had not finished after 11.8 CPU minutes; without it, they took 4.0 CPU minutes (2133 time
  points). The configurations now unset it ([spice] init); the zcd bench gave the same
  thresholds within 0.1 mV either way. The harvest bench also measures over half periods
  (25.1 ms in all, not 40.5 ms), as the bridge and the flip path are symmetric.

Third finding: the time step limit
  With a 5 us limit on the step (enough for the logic alone), the whole macro at tt took
  no flip: at the first zero crossing (2.518 ms) ARMED fell, the residue comparator's latch
  changed and the search took a decision, all in one step, while FLIP, TRIG and the switch
  gate never moved; the code then ran to 63 and the harvest was the bridge's alone (39.7
  uW, gain 1.00). The same deck with a 2 us limit flipped at 2.519 ms with a 1.35 us pulse
  (code 32) and took VBF from +3.0 V to -2.0 V. The whole-macro benches now hold 2 us.
