residue: the latch turned over late in the window at ss_cold
============================================================

Seen
  Schematic, ss_cold, resoff with 30 samples, the complementary comparator with a 20/1
  main tail: sample 3 read -6.3 mV at 3.0 V in, where the others read within 1.5 mV. A sweep
  of its input found RES wrong at -6.25 mV alone; probed (one point each 0.5 ns), O1 won
  within 6 ns of the strobe and held 3.2 V, then fell with CS and VHC (VHC from 3.72 to
  3.33 V over the window), O2 crept from 0.06 to 0.15 V, and 18 ns after the strobe, with
  EV still high, the latch turned over and RES was set.

Cause
  At 3.0 V in the high path discharges B1 and B2 to near VSS, so both XBP devices are fully
  on: the loser's pushes about 1 mA into its side against the cross NMOS, whose gate is the
  winner's output. The 20/1 tail carries that current for the rest of the window, VHC sags
  under it, the winner's output follows CS down and the holding NMOS weakens until the
  latch regenerates the other way.

Fix
  The main tail XMT is limited to 6/1: the loser's current and VHC's sag shrink, the winner
  stays near CS, and sample 3 reads right at every input from -12.5 to +2 mV; the decision
  takes at most 12.6 ns at ss_cold (resrange), still 10 ns before the switches open.
