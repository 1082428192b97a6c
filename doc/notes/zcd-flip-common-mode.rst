kf_zcd: a forward reading during a flip from state B, decided by the step limit
==============================================================================

Seen
  Schematic, the flip-path bench from state B (``flipev --at dir=-1``, code 32, tt), after
  the clamps of doc/notes/flipsw-clamp-body-resistance.rst and the residue comparator's CS
  reset (doc/notes/residue-gate-ratings-ff.rst): at the 2 us step limit ZC_P was low
  (forward) through the flip and for 0.31 us after it, and FWD rose twice (S_OUT closed at
  the flip's end, 0.002 nC back from VRECT); at 0.2 us ZC_P stayed high and FWD low. The
  flip ratio differed by 0.0057 between the two limits (0.2932 / 0.2875).

Cause
  At a flip from state B, LX rests at VHAR_P's level (about 0 V) and the closing joins it to
  VHAR_N (3 V): LX's capacitance and the snubber's 15 pF take 50-60 pC from the ring's
  common mode, and VHAR_P sits 0.3-0.8 V below VSS for the flip's 2 us while the low side N1
  feeds it (0.1-0.4 mA). That is forward current in the bridge's sense, and VHAR_N, the other
  terminal, is high, so the qualifier that holds a comparator while the other terminal is low
  does not act. The comparator's first stage integrates that overdrive for about a
  microsecond: whether it tripped before the flip ended was the integrator's to decide.

Fix
  kf_zcd takes FLIP: while FLIP is high both comparators are held in their reverse state
  (ZC high, first stage discharged) by pulling the hold node OHB to VDD, and the hold ends
  15-21 us after FLIP falls, through the same 6 nA sink that times the qualifier's release.
  No forward reading means anything during a flip: S_OUT must stay open, and the logic
  flushes its own samples while FLIP is high. Runs: doc/runs.rst (flipev, harvest).
