Whole macro: the logic's states depend on the time steps; no calibrated harvest
================================================================================

Seen
  Schematic, the harvest bench at tt unless said, all with a 2 us step limit:

  - A clean-clone CI run at a 5 us limit: 39.7 uW with and without flipping (gain 1.00), the
    code ran to 63 without CAL_DONE; ff_hot about 0 uW. At 5 us the macro took no flip at the
    first zero crossing, yet ARMED fell and the search took a decision.
  - The next CI run (2 us, the harvest bench's limit then 100 minutes): the harvest at tt had
    not finished after 100 minutes, so no harvest row had a value.
  - 3 ms runs (`signoff sim`, a deck saving FLIP, TRIG, ARMED and DELAY): with the one-shot of
    that day, at 2.518 ms ARMED fell and DELAY5 fell, and DELAY5 rose again at 2.75 ms, while
    FLIP and TRIG were low at every saved time point and VBF stayed at +2.8 V: no flip, but
    the logic moved as if one had happened. An earlier 3 ms run had flipped at 2.519 ms
    (1.35 us at code 32, VBF +3.0 to -2.0 V).
  - A whole 25.1 ms run with the committed cells of that day did not finish in 75 CPU
    minutes; the same deck stopped and resumed at every simulated ms (so with a slightly
    different step sequence) finished in 12 CPU minutes, with no flip at all, the code moving
    anyway (100, 110, 010, 111) and VBF held at 0 V after FLIP_EN fell.

Cause
  The kit's logic cells are netlists of transistors whose internal nodes carry a few fF,
  charges under ngspice's charge tolerance (chgtol 1e-14 C): the step control does not see
  them switch, and a flip-flop or latch can take a state within one step, or a pulse can
  begin and end inside one step. The one-shot bench shows it directly: a ff_hot sample gives
  one clean pulse a slot at a 0.1 ns step limit or with chgtol 1e-16 and trtol 1, and
  repeated or lost pulses at the bench's own steps (doc/notes/oneshot-lost-pulses.rst).
  The same kit cells make kf_ctrl, the glue and the one-shot's flip-flop, so the
  whole-macro result depends on the step sequence.

Tried
  ================================================== =========================================
  setting (3 ms at tt unless said)                   outcome
  ================================================== =========================================
  2 us limit, default tolerances                     3.6 to 4.8 CPU minutes; wrong states
  5 us and 10 us limit with trtol 1                  not done after 17 CPU minutes
  2 us and 10 us with chgtol 1e-16                   not done after 17 CPU minutes
  10 us limit, breakpoints every 2 us for 160 us     slower than the 2 us limit
  around each zero crossing
  estimated wire loads on the logic's nets           first 0.2 ms not done in 5 CPU minutes
  (5 fF + 1.5 fF a load)                             (114 s without them)
  ================================================== =========================================

Fix
  Open. The whole-macro benches keep the 2 us limit; kf_ctrl now carries estimated wire loads
  (scripts/v2spice.py --wire-ff, set in the Makefile) and the one-shot's reset path was mended
  (doc/notes/oneshot-lost-pulses.rst). The harvest rows stand in signoff/pending, and the
  bench has a 30-minute limit (the cells of that day did not finish in 45 minutes at any
  corner; with an EN-gated form of the one-shot the first 12 us of the supply ramp alone
  took minutes).
  A whole-macro run with chgtol 1e-16 and trtol 1, meant as the reference for what the
  circuit does, had not reached 1 ms after 17 CPU minutes. A look at the slow start-up
  (every node saved, 0-5.5 us at tt): while VHIGH ramps through 1-2.3 V, the flip switch's
  floating driver domain (BT, BB, INS, INR and the latch nodes N1-N4) swings by about 1 V
  every 0.1-0.2 us with FLIP_G, SETP and RSTP at 0 V, and the step falls to 0.2-7 ns: the
  trapezoidal ringing of doc/notes/flipsw-trap-ringing.rst, not damped enough by xmu 0.45
  at low supply. What is next: hold the floating domain at a defined level while VHIGH is
  low (a real power-on clamp, which the circuit needs anyway), then a bench whose logic
  events are resolved at a cost that fits CI.

Fix, later
  kf_ctrl is co-simulated in the whole-macro benches (its gate-level netlist in Icarus
  inside ngspice, its port buffers transistors: benches/cosim/), the one-shot's flip-flop
  is replaced by keeper-held state nodes (doc/notes/oneshot-step-limits.rst), the flip
  switch's driver is level-controlled with a defined power-up
  (doc/notes/flipsw-pulsed-latch.rst, doc/notes/startup-floating-driver.rst), and the
  whole-macro benches integrate with Gear at trtol 7 (doc/notes/whole-macro-integration.rst).
  The harvest bench at tt then calibrates in six flips (code 47) and harvests 99.5 uW
  (doc/runs.rst). At ss_cold and ff_hot the run still stalls after an opening
  (signoff/pending).
