kf_residue: the high path's drains kept the flip's history and read a late flip early
======================================================================================

Seen
  Schematic, ss_cold. The whole macro (harvest bench) froze code 44, flip ratio 0.840 after
  the freeze, where the flip path's best is 42 (0.857): its first search flip comes in state
  B, and the fourth, from state A at code 44 with CAL_DONE low, read early although it opened
  66 ns after the inductor's current had reversed (V(LX) - V(VHAR_N) = -7.6 mV at the
  strobe). The sweep bench's own search started from state A, so it tested code 44 in state
  B, where the decision was right, and read a loss of 0.0014. Run from state B first
  (``signoff sim signoff/kimflip.toml sweep --corner ss_cold``, the bench of this change on
  the cell before it): codes 32, 48, 40, 44 (read early), 46, 45, frozen 44, loss 0.0179;
  from state A first 43, loss 0.0014. The harvest bench's new row read the same: code_loss
  0.0179.

  A scratch deck of that one flip (the sweep's flip path, code 44, CAL_DONE low, the
  comparator's nodes each ns): at the strobe the NMOS pair's drains under the cascodes sat
  at D1 = 3.64 V and D2 = 4.26 V; 5 ns into the window B1 was at 3.36 V and B2 at 3.62 V,
  and O2 won.

Cause
  D1 and D2 float outside the window (tail and cascodes off), and each keeps what its own
  input's edges left on it: as the switches close, LX steps by 3 V to VHAR_N while VHAR_N
  stays, so the two drains start each window up to 0.6 V apart. When the tail opens, the
  pair must pull each drain down to its cascode's threshold before that cascode discharges
  its B node; the lower drain gets there first, which at 2.5 V in outweighs about 10 mV of
  input. At the low common mode the PMOS path decides and the drains do not count, so only
  flips from state A (strobe at about 2.5 V in) were biased, towards early. The resoff and
  resrange benches drive both inputs from sources from the start of the run, so their
  drains never differ.

Fix
  cells/kf_residue.spice: a pre-bias tail on CN while STROBE is high (XNTW, NMOS 0.42/8 on
  SA, a few uA), as the PMOS path has one on CS: through the flip the pair and its cascodes
  hold D1 and D2 at the level that the inputs set, so each window starts from the same state
  and what imbalance there is follows the input. The scratch flip then reads late: D1 2.502
  V, D2 2.500 V at the strobe, B2 falls first, and the decision is about 2 ns sooner.

  Tried first: D1 and D2 joined by PMOS switches (gates on VHC's level shifters).
  Joined whenever the window was closed (one PMOS on TGB): rating_gate_sweep 6.02 V at
  ff_hot (XNI2), as LX's swing at an early opening reached D2 through D1. Joined only while
  STROBE is high (three PMOS in series, on TF and TGB): the decisions were right, but the
  clean-clone CI run of that cell read 5.85 V from gate to source on the middle PMOS in the
  harvest at ff_hot (its gate at VHC, the drains kicked to -0.65 V by the opening), and
  5.31 V at tt. The scratch runs before it had used rating lines made from the cell before
  the switches, so they had not measured them; the ratings are made again from the cells
  before every run now reported. The drains swing from about -0.65 to 7.4 V at ff_hot,
  which no device with a fixed gate level can join; the pre-bias tail adds no device to
  them.

  The tail node's reset device XMR5 from W 20 to W 80, so that the harvest's largest gate
  voltage at ff_hot (XBP2, the tail node kicked below VSS by an early opening,
  doc/notes/residue-opening-kick.rst) gets no worse: 5.626 V (5.645 V before).
