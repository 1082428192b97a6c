Whole macro at ss_cold and ff_hot: the harvest run stalls
=========================================================

Seen
  Schematic, the co-simulated harvest bench (Gear, trtol 7, 2 us step limit), the cells of
  the clean-clone CI run of commit 9b3818a.

  - ss_cold: the search runs (32, 48, 40, 36, 38, 37, frozen 36 after six flips at
    15.625 ms), flip 7 ends at 17.526 ms, and the run then stalls at the eighth zero
    crossing: scratch copies of the deck saved from 19.998 ms on reached 20.0236 ms in about
    5 minutes, with ZC_P still low (VHAR_P at +3 mV, past its +1.76 mV threshold, within the
    comparator's delay), TRIG, FLIP, FLIP_G, G and S quiet and steps of 0.1-2 us; a copy
    stopped at 20.0240 ms did not finish in 11 CPU minutes. So the step collapses within
    0.4 us of ZC_P's rise, before the flip. The same event at flips 2, 4 and 6 (the same
    direction) passed, and at tt all eight crossings pass (24,905 time points).
  - ff_hot: the first trial code 32 gives 0.87 us, about 1.3 us early; the run reached
    7 ms (codes 32, 48, 56) in 30 minutes: each early opening costs minutes.
  - With the snubber on xhigh_po both corners stalled earlier
    (doc/notes/flipsw-snubber-false-solution.rst); with trapezoidal integration every
    corner stalled at the first clock edge after the first flip
    (doc/notes/whole-macro-integration.rst).

Cause
  Two, found with scratch copies of the decks that wrote every time point as it was taken
  (ngspice in batch mode with a raw file) and with the flip-path bench from state B:

  - The clamps' model body resistance: each clamp was one 200 um device, and the kit's
    model puts a fixed 50 ohm body network behind every device's junctions. At ss_cold the
    step fell to 7.6 fs 0.2 us into the eighth flip (state B), the common mode of VHAR_P,
    VHAR_N, LX and S jumping from point to point with VHAR_P at -0.4 to -0.8 V; at ff_hot
    an early opening held the step at 17 ps with S caught between two forward junctions
    (doc/notes/flipsw-clamp-body-resistance.rst).
  - Then at ff_hot the kit's deep n-well diode cells: their quantised current held the
    step at 3 ns after the clock edge at 17.75 ms (doc/notes/flipsw-dnw-diode-noise.rst).

Fix
  The clamps are 20 fingers each (m=20); the deep n-well junctions are diodes with the kit's
  junction parameters and no series resistance. The harvest bench then runs at all three
  corners in about 4 minutes each (about 22,000 time points, doc/runs.rst). The runs at
  ff_hot then showed gate ratings over 5.5 V, fixed in the circuit
  (doc/notes/residue-gate-ratings-ff.rst), and the flip-path bench from state B a
  zero-crossing reading during the flip that the step limit decided
  (doc/notes/zcd-flip-common-mode.rst).
