kf_residue: an early opening kicks the tail node below VSS at ff_hot
====================================================================

Seen
  The harvest bench at ff_hot (``signoff sim signoff/kimflip.toml harvest --corner ff_hot
  -j 1``, schematic, the complementary comparator of this landing, VHIGH 5.5 V): v_gate_max
  5.6448 V at xk.xrs.xbp2 (gate to source), 5.642 V at xk.xrs.xmt (gate to drain), 5.624 V
  at xk.xrs.xbp1. A copy of the deck that saved the comparator's nodes: the tail node CS
  at -0.553 V at 12.518 ms (first below -0.2 V at 2.518 ms), VHC at most 5.19 V, B2 at VHC.
  Both times are the search's flips at code 32, which open some 17 codes early with about
  38 mA still in the inductor (cal bench: i_open_ua_c32). The resopen bench, whose flips
  open near the optimum, read 5.39 V for the same device. At tt and ss_cold the harvest's
  largest gate voltage is 4.95 and 4.43 V.

Cause
  An early opening throws LX to its clamp within a few ns. The input followers (PMOS 200/4)
  carry that edge from their gates to their sources, the pair's gates, and the pair (150/4,
  600 um2 a device, 7.5 times the previous pair's area) couples it into CS, its n-well, which
  the well's substrate junction catches near -0.55 V. CS's reset device (W 20) is on by then
  but cannot hold it: with W 80 the reading was still 5.626 V. The previous comparator's
  smaller pair kept CS above -0.3 V.

Fix
  CS's reset device XMR5 is now W 80 (the harvest at ff_hot reads 5.626 V,
  doc/notes/residue-drain-memory.rst), which does not meet the rating. Not made yet; the
  row rating_gate stands in signoff/pending (the sweep's flips at ff_hot,
  strobed from FLIP directly, read 5.41 V: rating_gate_sweep is met). Two
  ways: limit the edge that reaches the followers' gates (a matched series resistance on
  both inputs, a few ns with the gates' capacitance, whose lag is common to both inputs),
  or keep CS held through the opening and the closing, releasing it only while the ring is
  smooth.
