residue: the tail node's rise lifted the followers' outputs by 1 V
=================================================================

Seen
  Schematic, tt, kf_residue alone (a scratch copy of the resoff bench printing the nodes
  each ns after STROBE falls), the first cut of the complementary comparator: source
  followers (100/4) biased and the tail XMT (4/2) opened only in the 10 ns window, the
  pair's tail node CS held at VSS outside it. At 0 V in, FL1 rose from 0.37 to 1.59 V while
  CS climbed to 2.9 V over the whole window; the pair conducted only at its end and the
  outputs stopped at 0.6 V without regenerating. At 2.5 V in FL1 started at 0.58 V (the
  follower was off in reset: its source sat below its gate) and never reached its level.
  With a stronger tail (20/1) CS rose in 2 ns but still lifted FL1 from 0.49 to 1.47 V at
  -0.7 V in and from 2.38 to 3.49 V at 1.2 V in, where the pair then had no headroom left.

Cause
  The input pair's n-well is CS. While the pair is off, its gate sees CS through the whole
  gate-to-well capacitance (about 0.6 pF a device), so CS's rise from VSS is coupled into the
  followers' outputs, whose 20-100 uA cannot hold them against it; and a follower that starts
  each window from an undefined level needs longer than the window to settle.

Fix
  The followers (XFB1, XFB2) and a weak pre-bias tail (XMTW, 1/8) run while FON, from
  STROBE's rise (the flip's start, at least 0.8 us before the strobe) to the window's end; the
  outputs O1/O2 stay held by their reset devices meanwhile. FL1, FL2 and CS are at their
  working levels when the window opens, and the main tail's step moves CS by a few hundred
  mV. CS is held at VSS only outside FON (XMR5, gate FONB). At -0.7 V in FL1 then moves from
  0.49 to at most 1.14 V, common to both sides, and the decision takes 3.4 ns (tt).
  Cost: about 2 x 20 uA plus the pre-bias tail from VHC while FLIP is high.
