kf_residue: the high path's drains kept the flip's history and read a late flip early
======================================================================================

Seen
  Schematic, ss_cold. The whole macro (harvest bench) froze code 44, flip ratio 0.840 after
  the freeze, where the flip path's best is 42 (0.857): its first search flip comes in state
  B, and the fourth, from state A at code 44 with CAL_DONE low, read early although it opened
  66 ns after the inductor's current had reversed (V(LX) - V(VHAR_N) = -7.6 mV at the
  strobe). The sweep bench's own search started from state A, so it tested code 44 in state
  B, where the decision was right, and read a loss of 0.0014. Run from state B first
  (``signoff sim signoff/kimflip.toml sweep --corner ss_cold``, this change's bench on the
  cell before it): codes 32, 48, 40, 44 (read early), 46, 45, frozen 44, loss 0.0179; from
  state A first 43, loss 0.0014. The harvest bench's new row read the same: code_loss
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
  cells/kf_residue.spice: D1 and D2 are joined while STROBE is high (XEQ1-XEQ3, three PMOS
  1/0.5 in series: the outer two on while FON, the middle one while not EV), so every window
  starts with both drains at one level. The scratch flip then reads late (D1 = D2 = 3.63 V
  at the strobe; B2 falls first). A first cut joined them whenever the window was closed (one
  PMOS on TGB): rating_gate_sweep rose from 5.41 to 6.02 V at ff_hot (XNI2, gate to drain),
  as LX's swing at an early opening reached D2 through D1 while VHAR_N stayed low; joined
  only while the switches conduct, LX and VHAR_N move together and the sweep reads 5.41 V.

  The tail node's reset device XMR5 from W 20 to W 80, so that the harvest's largest gate
  voltage at ff_hot (XBP2, the tail node kicked below VSS by an early opening,
  doc/notes/residue-opening-kick.rst) gets no worse with the added devices.

  After the fix (schematic): sweep, both starts, codes 51 / 43 / 56 at tt / ss_cold /
  ff_hot, search_loss 0 / 0.0017 / 0; the harvest bench froze 51 / 43 / 56, code_loss 0 /
  0.0017 / 0, flip ratio after the freeze 0.858 / 0.854 / 0.855. doc/runs.rst has the runs.
