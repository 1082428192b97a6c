One-shot bench: lost and repeated pulses in some runs (open)
============================================================

Seen
  Schematic, oneshot bench (64 codes, one TRIG a 9.5 us slot), mismatch samples:

  - with ngspice's default tolerances, 5 of 9 samples (3 a corner) lost pulses: no FLIP in
    some slots (tt sample 2: slots 54 and 58); the TRIG edge was crossed in two time steps;
  - with trtol 1 alone, tt gave 3 good samples of 3 (1.3 CPU minutes a run), ss_cold 2 of 3
    (one lost 20 of 64 pulses), and ff_hot none: there FLIP rose three times while TRIG was
    high (widths 0.46, 0.59 and 0.33 us at code 0), i.e. the one-shot fired again after its
    own reset;
  - with trtol 1, reltol 2e-4 and chgtol 1e-16 (the setting the bench was designed with),
    9 samples at the three corners and 3 more at tt gave no lost pulse, at 5.7 CPU minutes a
    run: 90 runs would take about 8.5 CPU hours, past CI's time.

Cause
  Not found yet. The lost pulses change with the simulator's tolerances, which points at the
  flip-flop (sky130_fd_sc_hd__dfrtp_1, clocked by TRIG) taking its state inside one coarse
  time step; the repeated pulses at ff_hot may be the same, or a real race between the
  comparator's reset release and the flip-flop. Adding 100 nF of decoupling to the bench's
  supplies did not change ff_hot.

Fix
  Open. The bench keeps trtol 1 (so CI can run its 90 runs); the rows pulse_min, pulse_max
  and pulse_monotonic stand in signoff/pending with this note until the cause is known.
