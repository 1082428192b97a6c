Whole macro at ss_cold and ff_hot: the harvest run stalls (open)
================================================================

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
  Not found. Candidates: at ss_cold the zero-crossing comparator's new input path (high_po
  and a pass device, doc/notes/zcd-overload-false-forward.rst) and its output stage as
  ZC_P rises slowly near VSS, or the one-shot's keeper-held nodes as TRIG arrives; at ff_hot
  the clamps and the LX cluster after openings with 40 mA or more still in the inductor.

Fix
  Open: a short event bench from a saved state just before the eighth crossing at ss_cold
  (the flip-path bench in direction B at ss_cold is the first thing to try) and the
  flip-path bench at ff_hot with code 32 at two step limits. The harvest rows at these
  corners stand in signoff/pending.
