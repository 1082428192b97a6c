Whole macro: the time step stayed at a few ns after a clock edge past the first flip
====================================================================================

Seen
  Schematic, tt, 2 us step limit, trapezoidal, rshunt 1e12, xmu 0.45. The harvest deck
  with kf_ctrl co-simulated (benches/cosim/kf_ctrl_cosim.spice), cells as of the first
  landing, cut at 3.4 ms: 10,427 time points to 2.9 ms (the flip at 2.520 ms, VBF +3.0 to
  -0.92 V), then 90,648 points from 2.9 to 3.4 ms (14.9 CPU minutes in all). The steps are
  2 us up to the clock's falling edge at 3.00001 ms and 3-6 ns from there on, in a regular
  cycle of about 9 steps (41 ns), about 4,700 points every 20 us; the run did reach the
  3.125 ms edge (code 48). At 3.0 ms VHAR_N was 1.83 V, not yet at VRECT: the conduction
  onset had not begun, and the earlier clock edges (2.625, 2.75, 2.875 ms) cost 50-90
  points each.

  The onset bench (benches/onset.sp) from the same kind of state takes 1,053 points for
  1.5 ms at tt. Its log and the co-simulated run's differ in one setting: with XSPICE
  devices in the deck ngspice reduces trtol to 1 ("Reducing trtol to 1 for xspice 'A'
  devices"), seven times tighter truncation-error bounds. The onset bench with trtol = 1
  runs at the 2 us limit up to its clock's falling edge at 225 us and then takes 4-6 ns
  steps in the same kind of cycle (6,000 points reached 0.25 ms). The same analog state as
  the co-simulated run at 2.99 ms (every node from that run as .ic) with the logic's outputs
  from bench sources and the default trtol took 545 points for 120 us across the edge.

  In the trtol = 1 crawl no node swings visibly: the inductor's current (about 4e-11 A),
  the LX snubber's current (about 2e-10 A), LX and LXI (about 1 uV) and kf_flipsw's S and G
  (about 4 uV) oscillate with the period of the step cycle, and every other node by less
  than 1 nV. The snubber resistor without its temperature source, S tied to LX by 1 Mohm
  or to VSS by 10 kohm each left the crawl in place from 225 us; a 10 kohm across the
  inductor moved it to the next clock edge (350 us); without the snubber it began at
  0.13 ms.

Cause
  Not the conduction onset: the crawl starts at a clock edge, a breakpoint that cuts the
  step, and the step cannot grow again while the small-signal ring of the LX cluster
  (the 47 uH inductor, LX's capacitance, the snubber, the switches' common source) is
  resolved at the truncation-error bound that trtol = 1 sets. The kf_bridge, kf_zcd and
  kf_ref nodes take no part in it. Which element of the LX cluster leaves that ring
  undamped at pA level is not yet found.

Fix
  The whole-macro benches integrate with Gear and keep trtol 7 for their XSPICE devices
  (benches/fixture.inc; doc/notes/whole-macro-integration.rst, where the body nodes of the
  MOS models and the VDD domain's logic nodes were seen alternating at trtol 1). The
  co-simulated harvest at tt then runs through eight flips and both measured half periods
  in 24,905 time points. The onset bench covers the onset itself at two step limits.
