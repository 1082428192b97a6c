residue: the output latch took a new state within one time step
===============================================================

Seen
  Schematic, ss_cold, resoff with 30 samples (20 ns step limit), the complementary
  comparator with its EV-gated output: five samples gave offsets of +-6.3 or +-12.5 mV, the
  values a binary search ends at when single decisions come out wrong. Sample 18 at 0 V in
  with -12.5 mV: O1 won (3.05 V against 0.05 V) and RES stayed 0 through the window, but one
  2 ns time step took EV's fall, R1B's rise and RES from 0 to 1.62 V (every node linear over
  the step). With a 0.2 ns step limit the same sample held RES at 0.

Cause
  The SR latch of two hd NAND gates carries a few fF on RES and QB. As EV falls, R1B rises
  while the latch holds; the step control has no charge to follow there, and the Newton
  solution of one long step landed on the latch's other stable state.

Fix
  20 fF of MIM (3 x 3 um) on S1B, R1B, RES and QB (XCS1, XCS2, XCQ1, XCQ2): their edges last
  about a ns, which the step control resolves. Sample 18 then reads right at every input of
  a sweep from -20 to +12.5 mV at the 20 ns step limit.
