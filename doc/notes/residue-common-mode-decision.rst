kf_residue: decisions near zero current follow common-mode steps at its inputs
==============================================================================

Seen
  Schematic, the flip bench (single flips at five widths, 1 ns output step), with the flip
  switch's present driver: RES 1,1,1,1,0 at tt for 1.95-2.35 us (the 2.25 us flip opens at
  about -4.7 mA, 15 mV at the inputs, and should read 0), 1,1,0,1,0 at ss_cold and
  0,0,0,0,0 at ff_hot (1.95 and 2.05 us should read 1). Scratch runs at tt: 2.24 and 2.26 us
  read 0, 2.25 us reads 1. The comparator's two outputs sit balanced for 1-2 ns while LX,
  VHAR_N and S jump together by 20-50 mV from one time point to the next; its differential
  input holds at 13-19 mV. Runs at 0.1 and 0.25 ns step limits did not finish in 900 s.
  The co-simulated harvest at tt still searched sensibly (32, 48, 40, 44, 46, 47, frozen at
  47, flip ratio 0.840 after the freeze).

Cause
  The decision window coincides with common-mode steps of both inputs (the bootstrap's
  bottom plate is re-held as the switches open), which reached the latch through the pair's
  capacitance while the differential signal is only a few times the latch's own imbalance;
  and the pair's tail node CS floated in reset, so each decision started from wherever the
  flip's edges had left it (down to -0.64 V at ff_hot, doc/notes/residue-gate-ratings-ff.rst).

Fix
  CS is held at VSS in reset (kf_residue XMR5, W 10 um), so every decision starts from the
  same state. The flip bench (``signoff sim benches/extra.toml flip --corner
  tt,ss_cold,ff_hot``) then reads RES 1,1,0,0,0 at all three corners for 1.95-2.35 us; the
  switch current at the opening of the 2.15 us flip is -0.27, +0.33 and -0.51 mA (tt,
  ss_cold, ff_hot): ss_cold reads late at +0.33 mA, about 1 mV at the inputs, inside the
  offset budget of 5 mV. With W 4 um the whole-macro harvest at tt froze code 47, with W 10
  um (before the zero-crossing comparators' hold during a flip) 45, with the hold 47: a
  decision about one code from the optimum that the sweep bench, with mismatch, has to
  judge (search_loss, signoff/pending).
