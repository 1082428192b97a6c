Whole macro: the search does not freeze a code, flipping gives no gain (open)
=============================================================================

Seen
  Schematic, the harvest bench in a clean-clone CI run (``signoff run``, all corners):

  - tt: 39.7 uW with flipping and 39.7 uW without (gain 1.00); at 20 ms DELAY read 63
    (111111) and CAL_DONE was low, so five "early" decisions had been taken and the sixth
    never came; READY rose at once.
  - ff_hot: about 0 uW in both halves (the bridge delivered nothing), DELAY 40, no CAL_DONE.
  - v_gate_max: tt 5.12 V, ff_hot 5.95 V, both on the residue comparator's tail device
    (xk.xrs.xmt), over the 5.5 V rating at ff_hot.

  An earlier whole-macro run (plain ngspice, 3 ms, tt, a time step limit of 2 us and an
  earlier flip-switch cell) flipped once at 2.5 ms with code 32: VBF from +3.0 V to -0.77 V,
  the residue comparator read "early", ARMED fell with FLIP as designed.

Cause
  Not found yet. Five "early" decisions in a row, up to a 5 us pulse that must open late,
  point at the residue decision (RES, or its direction DIR in kf_ctrl) or at flips whose
  switches never closed (then the switch current is zero at the strobe and RES is whatever
  the comparator resolves). ff_hot adds the one-shot's repeated pulses
  (doc/notes/oneshot-lost-pulses.rst), which can hold the switches closed.

Next
  A 5.6 ms tt run saving FLIP, FLIP_G, G, S, RES, ARMED, KILL and the comparator outputs
  (started from the CI run's deck) is the first look; then the flip bench with the macro's
  one-shot in place of its bench pulse.
