residue: the trapezoidal rule stepped over the comparator's decision
=====================================================================

Seen
  Schematic, tt, the sweep bench (benches/sweep.sp) under the configuration's trapezoidal
  rule (xmu 0.45) with a 50 ns step limit: RES read 1, 1, 0, 1, ... 0, 0, 1 over codes 6-35
  of the flips from VBF = +3 V, all of which open early with 6-40 mA still flowing from LX
  to VHAR_N (RES should read 1 every time). A copy of the run at code 33 that printed every
  time point around the strobe: V(LX) - V(VHAR_N) = +115 mV, the step before the window
  opened was 1.1 ns long, and in that one step the tail node CS rose from 0 to 3.3 V and
  both outputs to 1.19 V, O1 3.8 mV above O2; O1 then won and RES read 0. The cal bench's
  first cut (trapezoidal, 1 us limit, whole macro) read RES 0 on a 1.3 us flip from state A
  in one mismatch sample and 1 in the nominal run, and its search froze code 7.

Cause
  The latch's regeneration is an unstable mode of a few hundred ps. An implicit step much
  longer than that maps the growing imbalance to one of the opposite sign (the trapezoidal
  rule's factor (1 + h*lambda/2)/(1 - h*lambda/2) is negative once h*lambda > 2), and the
  step control did not shorten the step before the window opened, so the Newton solution
  of that one step chose the side. The flip bench did not show it: its output step of 1 ns
  keeps the steps short at the strobe. The same copy with trtol 1 (631 points) or with Gear
  (388 points) took 30-50 ps steps as EV rose and read RES 1 (O2 3.81 V).

Fix
  The flip-path benches that strobe the comparator at a long step limit integrate with Gear,
  as the whole-macro benches do: sweep, tswap, cal and resoff (``.options method=gear``).
  Under Gear the sweep's decisions (first-cut comparator) follow the sign of the switch
  current (tt: RES 1 up to code 47, where the current at FLIP's fall is +1.9 mA, 0 from code
  48 at -2.7 mA), and the flip ratios agree within 0.001 between 50 ns, 200 ns and 1 us step
  limits (0.8580, 0.8573, 0.8578 at code 47). The cost is about 400 time points a flip
  against the trapezoidal rule's 250.

Open
  The comparator's decision still relies on the simulator shortening its step at the
  strobe. A cell whose regeneration the step control must follow (larger regeneration
  loads with a decision still inside the 15 ns before the switches open at ff_hot) would
  make it independent of the integrator; not done.

  The complementary comparator (doc/notes/residue-complementary-inputs.rst) takes the same
  decisions in the flip path under the trapezoidal rule at 1 ns and 0.1 ns step limits
  (resopen, ff_hot); the flip-path benches keep Gear.
