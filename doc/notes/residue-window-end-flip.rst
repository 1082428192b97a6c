residue: the latch turned over as the window closed
===================================================

Seen
  Schematic, ss_cold, the resrange bench (three strobes at each common mode), the
  complementary comparator before its output gating: at 3.0 V in with -5 mV the second
  decision read RES = 1. Probed (scratch copy, one ns a line): O1 won within 6 ns of the
  strobe and held 3 V until the window closed at about 17 ns; then O1 fell and O2 rose to
  2.4 V, and the SR latch took O2's high as a set.

Cause
  At the end of the window the high path's nodes B1/B2 are near VSS, so XBP1/XBP2 are fully
  on, and CS still holds its charge; the outputs' reset devices (1/0.5) and B's precharge
  (2/0.5) release the latch more slowly than XBP1 can lift the losing output from CS. The
  outputs' reset is a state the old cell never had to cross with both B nodes low.

Fix
  The level shifters into the SR latch are thick NAND gates of O and EV (XS1Q/XS1E,
  XS2Q/XS2E): the latch sees O1 and O2 only while EV is high, and the outputs' reset after
  EV falls cannot reach RES. resrange then reads every decision right at every corner.
