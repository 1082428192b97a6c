kf_residue: decisions near zero current follow common-mode steps at its inputs (open)
======================================================================================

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
  Not found yet. The decision window coincides with common-mode steps of both inputs (the
  bootstrap's bottom plate is re-held as the switches open), which reach the latch through
  the pair's capacitance while the differential signal is only a few times the latch's
  own imbalance.

Fix
  Open, for the next step (the sweep bench, which runs all 64 codes in both directions, is
  the place to judge the comparator): hold the inputs' common mode during the decision, or
  take the strobe earlier than the driver's re-hold of BB.
