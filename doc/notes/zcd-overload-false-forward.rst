Zero-crossing comparator: a false forward reading after a flip that overshoots
==============================================================================

Seen
  Schematic, tt, 2 us step limit: the harvest deck with kf_ctrl co-simulated, cells as of
  the first landing. The flip at 2.520 ms ended with VHAR_P at -1.15 V for about 0.2 us
  (the inductor's current left at the opening went through VHAR_P's clamp) while VHAR_N
  passed 3.0 V, then VBF settled at -0.92 V (VHAR_P +0.2 mV, VHAR_N 0.92 V). In kf_zcd's
  ZC_P half, DA rose from 0 to 0.69 V over the next 11 us although VHAR_P stayed between
  +0.1 and +0.6 mV; at 2.5334 ms ZC_P fell, FWD rose and S_OUT closed with VHAR_N at
  0.92 V: VRECT fed VHAR_N through S_OUT and P2 (VHAR_N to 1.86 V, VHAR_P to 0.93 V) until
  ZC_P rose again at 2.5364 ms. The qualifier did not hold ZC_P: its input inverter trips
  at 0.87 V at tt (a DC sweep of OTHER on one half, IN at 0 V), not at the 1.1 V that the
  cell's comment gave, so 0.92 V on VHAR_N read as high.

  The same in kf_zcd alone (scratch deck, tt, 0.2 us step limit): VHAR_P from 3.0 V to
  -1.2 V in 1 us, 0.2 us there, 2 us at -0.7 V, then +0.2 mV; VHAR_N up to 3.0 V and down to
  0.92 V. TAIL fell to -1.00 V and DB to -0.30 V; ZC_P fell 10 us after the clamp's end.
  With VHAR_N ending at 2.0 V the same. In the zcd bench's overload case (below) the cell of
  the first landing gives overload_zc_min_v = 0 V (ZC_P falls 10 us after the clamp's end),
  zc_held_1v_min_v = 0 V, qual_trip_v = 0.87 V and qual_release_us = 0.22.

Cause
  Two, together.

  The first stage's tail is dragged below VSS. The input pair's n-well is TAIL, and with
  VHAR_x at VRECT the input device's gate is 2-3 V above its well (accumulation: its whole
  80 um2 of gate oxide, about 0.2 pF, lies between the gate and TAIL). When VHAR_x falls
  4.2 V in a microsecond that capacitance pulls TAIL down by more than a volt (to -0.57 V
  while VHAR_P was still at +0.26 V), and with VHAR_x below VSS the input device then holds
  TAIL at VHAR_x plus its Vsg; the well diode stops it near -1 V, and DB, coupled through
  the drain junctions, goes to -0.3 V. MR (gate VSS) is off, so after the input returns the
  50 nA tail has to recharge TAIL (about 0.35 pF, from -0.3 V to 0.9 V) and MR then DB
  (about 0.26 pF of mirror gates). Until DB is back MNA sinks less than MA gives and DA
  reads forward current that does not exist.

  The qualifier let go too early: it released at 0.87 V, so a weak flip's end (VBF near
  -1 V) did not hold it, and it released at once, so the other terminal's overshoot at the
  flip's end (VHAR_N past 3.0 V for a few hundred ns) could let go of it while VHAR_x was
  still below VSS; a comparator that reads forward then stays forward (its rising threshold
  is +2 mV and VHAR_x sits at +0.1 to +0.6 mV after the flip).

Fix
  In cells/kf_zcd.spice (each comparator):

  - Input path: VHAR_x reaches the pair's gate G through 230 kohm of high_po and an NMOS
    pass device whose gate is VDD, with an NMOS clamp from VSS on G (gate VBN, a 6 nA
    diode copy). G follows VHAR_x only between about -0.3 V and VDD less a threshold
    (1.08 V tt, 0.82 V ss_cold, 1.37 V ff_hot), so the swing that the gate-to-well
    capacitance couples into TAIL is about 1.4 V instead of 4.4 V, and VHAR_x at -1.2 V
    cannot take TAIL below G + Vsg. No current from VHAR_x near VSS; 6 nA from it at VRECT.
    In the scratch deck above (2 us at -0.7 V, 5 us at -0.7 V too) TAIL fell to 0.33 V at
    tt (0.58 V ss_cold, 0.0 V ff_hot; 0.91, 0.97 and 0.79 V at rest) and DB by at most
    0.15 V; both were back within 4 us of the clamp's end. A well on VDD instead of TAIL
    (no coupling into TAIL at all) slowed the comparator by up to 5.6 us at 75 V/s.
  - Qualifier: a PMOS whose source and well are the other terminal and whose gate is VBN
    lifts a node Q against a 6 nA sink once the other terminal exceeds VBN plus a
    threshold: the hold ends at 1.38 V (tt), 1.59 V (ss_cold), 1.35 V (ff_hot), about half
    of VRECT, so a weak flip's end holds it. The hold is taken within 0.2-1.1 us of the
    other terminal's fall (3 V/us) and let go only after a 6 nA sink has discharged 53 fF
    of MIM: 18.3, 15.4 and 21.7 us after the other terminal's rise, longer than the first
    stage takes to recover, shorter than the 100 us and more before true forward current
    can flow after a flip. While held, DA is discharged (NMOS from DA to VSS), so the
    first stage leaves the hold from its reverse state and the hold draws no current
    through the second stage.

  The zcd bench (0.5 us step limit; it had no step limit before and its 1 ms ramp read the
  delays up to 2.5 us short) now checks the hold with the other terminal at 1.0 V
  (zc_held_1v_min_v), the qualifier's level and release time (qual_trip_v,
  qual_release_us), and the overload above with VHAR_N ending at 2.5 V (overload_zc_min_v):
  ZC_P stays at VDD at the three corners. Thresholds +1.86 / -15.77 mV (tt), +1.76 / -13.61
  (ss_cold), +1.70 / -18.55 (ff_hot); delays 9.4 / 17.0, 10.7 / 18.3, 8.0 / 15.8 us; 93, 88
  and 99 nA. The first landing's cell at the same step limit, tt: +1.81 / -15.18 mV,
  9.6 / 16.8 us, 96 nA.

  The flip-path event bench (benches/flipev.sp: the whole macro with a stand-in logic whose
  ARMED is cleared by FLIP; tt, 2 us step limit, about 100 us after the flip), figures after
  FLIP's fall:

  ====== ============== ========= =========== ================ ============ =======
  code   cell           width     VBF after   FWD after        charge back  points
                                              FLIP's fall      from VS
  ====== ============== ========= =========== ================ ============ =======
  24     this fix       1.10 us   -0.21 V     none             0.0006 nC    3,221
  28     this fix       1.21 us   -0.45 V     none             0.0005 nC    2,201
  28     first landing  1.21 us   -0.46 V     0.78 us (ZC_N)   0.0005 nC    2,141
  32     this fix       1.33 us   -0.86 V     none             0.0001 nC    1,920
  36     this fix       1.49 us   -1.39 V     none             0.00002 nC   2,109
  36     first landing  1.49 us   -1.40 V     3.55 us (ZC_P)   0.95 nC      3,065
  ====== ============== ========= =========== ================ ============ =======

  With the first landing's cell at code 36, ZC_P fell 12.2 us after FLIP's fall with VHAR_P
  at +0.02 mV and VHAR_N at 1.40 V, and VRECT lifted VHAR_N to 2.14 V through S_OUT and P2
  before ZC_P rose again: the failure seen in the harvest deck. The runs at codes 24, 36
  and the first landing's cell are scratch copies of the bench's deck; codes 28 and 32 are
  `signoff sim benches/extra.toml flipev --corner tt [--at code=28]`. Code 28 with this fix
  at a 0.2 us step limit (scratch copy) gave the same: width 1.21 us, VBF after -0.45 V, no
  FWD, 0.0005 nC, 2,806 points. Whether the one-shot gives the same width at both step limits
  at every code is not judged here.
