Sweep: 148 flips and 47 minutes a run; the offset searches in a bench of their own
==================================================================================

Seen
  Schematic, tt, ``signoff sim signoff/kimflip.toml sweep --corner tt`` of the landing
  before this one, on a loaded machine (eight simulations on eight cores): 148 single
  flips (64 codes each way, the search, the frozen code's two flips, the search with the
  residue comparator's offset at +3 and -3 sigma), 2,780 CPU s, 47 minutes, 1.13 GB. In the
  clean-clone CI run of commit 08bcc78 the sweep took 5,403 s for its three corners, the
  longest single runs of CI. Its flips took about 10 CPU s each early in the run and about
  20 s late (up to 533 time points a flip; about 414 on average).

Cause
  - Every ``reset`` (at the start of each direction and before each search flip) dropped
    the bench's ``save`` list (doc/notes/bench-reset-drops-saves.rst), so every flip kept
    every node and branch of the flip path, and each of the ratings' 1,666 control lines
    looked its vectors up among all of them. The reloads themselves (22 a run, about 2 s
    each) cost less.
  - The frozen code's two flips repeat part 1's flips at that code: same state, code and
    CAL_DONE (tt: ratio_frozen_p 0.857926 and ratio_p_c47 0.857926, n 0.857098 both).
  - The two offset searches (12 flips) ran after the 128 flips of the sweep, in the same
    run.

Fix
  - benches/flippath.inc: CP is charged before each flip by a bench source through a
    switch that opens 0.1 us into the run (doc/notes/sweep-precharge-release.rst), and the
    code, CAL_DONE and VROF are sources: the circuit is read once a run, with no reset.
  - The frozen code's ratios are read from part 1.
  - benches/sweepoff.sp: the two offset searches, then, with no offset, a climb in each
    direction from each frozen code to the code whose two neighbours are both lower. Over
    the 64 codes the flip ratio has one peak between the two codes where it falls to its
    least, and the peaks outside them are lower (tt, sweep of the landing before this one:
    direction p least at codes 17 and 56 (0.0011, 0.0370), peak 0.8579 at 47, outside
    0.3589 at code 0 and 0.7244 at 61; direction n least at 18 and 56, peak 0.8571 at 47,
    outside 0.3701 and 0.7249; ss_cold, this sweep: least at codes 8 and 51 in both
    directions, peaks 0.8577 and 0.8564 at 41, outside at most 0.7345 (code 57); ff_hot:
    least at codes 27 and 60 (n: 28 and 60), peaks 0.8552 and 0.8546 at 53, outside at most
    0.6388 (code 63)). A frozen code between the two least codes (the search
    with a 3-sigma offset froze 46 and 48) climbs to the sweep's best code, so the loss is
    the one that an exhaustive sweep gives. The climbs assume that one of the two frozen
    codes lies between the two least codes (both are printed). sweepoff, this landing:
    tt loss_offp 0.0079 (code 48), loss_offn 0.0095 (46); ss_cold 0 (41), 0.0169 (42);
    ff_hot 0 (53), 0.0155 (54); against 0.0080 (48), 0.0095 (46); 0 (41), 0.0162 (42);
    0 (53), 0.0153 (54) from the sweep of commit 08bcc78 in CI. Each climb ended on the
    sweep's best code (47, 41, 53) with the sweep's ratios.
  - At tt the sweep now takes 134 flips, 1,313 CPU s (22 minutes on the same loaded
    machine, 0.50 GB), and sweepoff 22 flips, 143 CPU s: 1,456 s against 2,780 s.
    Both directions' best code (47), the search's code (47, six flips), the offset
    searches' codes (48, 46), the ratings (4.951 / 5.144 V against 4.952 / 5.144 V) and the
    strobe-to-opening delay (16.6 ns, 0.19 code) are unchanged. The flip ratios at the
    best code read 0.85787 / 0.85710 against 0.85793 / 0.85710; within three codes of the
    best every ratio is within 0.0009 of the run before; on the steep flanks (where a code
    moves the ratio by 0.05 to 0.15) within 0.0021, the step-to-step scatter of the
    bench (doc/notes/residue-trapezoidal-decision.rst: 0.8580, 0.8573, 0.8578 at code 47
    for 50 ns, 200 ns and 1 us step limits).
  - ss_cold and ff_hot, this landing: the sweep 1,112 and 1,233 CPU s (134 flips, at most
    534 and 539 time points a flip), sweepoff 157 and 166 s (20 flips each); best codes 41
    and 53, the search froze them in six flips (loss 0), ratings 4.53 / 4.53 and
    5.44 / 6.13 V, the strobe-to-opening delay 22.1 ns (0.30 code) and 15.2 ns (0.14 code),
    as in CI of commit 08bcc78.
