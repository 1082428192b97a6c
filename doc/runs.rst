kimflip: recorded runs
======================

Runs of the benches that CI does not run (``benches/extra.toml``, ``make X``), and block
runs made while designing, with the command that made each figure. Every figure here is
from the schematic (transistors with junction areas and estimated wire loads; no layout is
drawn yet). "Not run" says what has not been run yet.

Zero-crossing comparators (``make zcd``: ``signoff sim benches/extra.toml zcd``)
--------------------------------------------------------------------------------

The cell with its input path through high_po and a pass device, and the qualifier at about
half of VRECT (doc/notes/zcd-overload-false-forward.rst); 0.5 us step limit, about 44,000
time points a run; "held" is ZC with the other terminal at 0.5 V and 1.0 V; "overload" is
ZC after VHAR_P at -1.2 V then -0.7 V with VHAR_N ending at 2.5 V (must stay high):

=========== ============ ============ ============ ============ ========== ======= ======= ========== ======
corner      rise (mV)    fall (mV)    delay rise   delay fall   held       trip    release overload   I (nA)
                                      at 75 V/s    at 75 V/s               (V)     (us)               each
=========== ============ ============ ============ ============ ========== ======= ======= ========== ======
tt          +1.86        -15.77       9.4 us       17.0 us      VDD, VDD   1.38    18.3    VDD        93
ss_cold     +1.76        -13.61       10.7 us      18.3 us      VDD, VDD   1.59    15.4    VDD        88
ff_hot      +1.70        -18.55       8.0 us       15.8 us      VDD, VDD   1.35    21.7    VDD        99
tt, earlier +1.81        -15.18       9.6 us       16.8 us      VDD, 0 V   0.87    0.22    0 V        96
cell
=========== ============ ============ ============ ============ ========== ======= ======= ========== ======

Plan: +2 / -15 mV, delay <= 20 us, <= 150 nA each. At a 0.2 us step limit, tt gave 9.9 /
16.9 us. (The earlier table of this page, 14.5 us fall delay at tt, came from runs with
no step limit, which misread the delays by up to 2.5 us.) Untrimmed offset with mismatch:
not run.

Reference (CI bench ``ref``, ``signoff sim signoff/kimflip.toml ref``)
----------------------------------------------------------------------

=========== ========= ============== ================ ============= ===========
corner      temp (C)  t_start_us     loop_gain        IBOS (nA)     power (uW)
=========== ========= ============== ================ ============= ===========
tt          0 / 70    13.7 / 12.0    0.360 / 0.372    18.4 / 25.6   0.36 / 0.50
ss_cold     0 / 70    5.2 / 4.0      0.369 / 0.381    15.1 / 21.4   0.27 / 0.38
ff_hot      0 / 70    20.4 / 19.5    0.350 / 0.361    23.2 / 31.9   0.50 / 0.68
=========== ========= ============== ================ ============= ===========

Rows ref_startup (<= 500 us at 0 and 70 C) and ref_loop_gain (<= 0.9) met at every corner,
with and without ngspice's compatibility mode (without it, a later run: t_start_us 3.84 to
20.34, loop_gain 0.361 to 0.369 across the corners; ss_cold at 0 C took 28 CPU minutes).
kf_ref's power at ff_hot, 70 C (0.68 uW) is over the plan's 0.5 uW budget.

One-shot (bench ``oneshot``, outside CI: ``make oneshot``)
----------------------------------------------------------

``signoff sim benches/extra.toml oneshot --corner C --samples 0``, the cell with its run and
arm nodes held by keepers (doc/notes/oneshot-step-limits.rst), trtol 1, 50 ns step limit:

=========== ====== ======== ======== ======== ============ ============ ======= ========== ======
corner      bad    w0 (us)  w32 (us) w63 (us) step_min     step_max     p_avg   points     CPU
            pulses                            (ns)         (ns)         (uW)    (a pulse)
=========== ====== ======== ======== ======== ============ ============ ======= ========== ======
tt          0      0.739    1.333    5.159    8.68         393.5        0.093   25,139     105 s
                                                                                (393)
ss_cold     0      1.045    1.919    7.412    16.46        562.5        0.058   25,049     92 s
ff_hot      0      0.510    0.873    3.460    3.07         267.1        0.156   25,381     93 s
=========== ====== ======== ======== ======== ============ ============ ======= ========== ======

The 64 widths at a 50 ns and a 5 ns step limit (copies of the deck, nominal, trtol 1) agree
within 1.1 ns at tt and 1.0 ns at ff_hot (5 ns runs: about 132,000 points, 280 CPU s);
without trtol 1 within 6.3 and 7.0 ns. Before, with two latches of kit gates on 1 pF: 3.2
and 2.7 ns (doc/notes/oneshot-state-latch.rst); with the kit flip-flop, ff_hot lost or
repeated pulses at this step limit (doc/notes/oneshot-lost-pulses.rst). TRIG held high 6 us:
one pulse. A power-up run (VDD and VHIGH from 0 in 10 us, TRIG low) with the latch cell:
no FLIP pulse at 50 ns and 5 ns limits, at all three corners. Not run with the keeper cell:
the power-up deck, the 30 mismatch samples a corner (rows pulse_*), ss_cold at 5 ns.
Points a pulse: about 395, against the next step's budget of 80.

Flip switches and residue comparator (``make flip``: ``signoff sim benches/extra.toml flip``)
---------------------------------------------------------------------------------------------

Single flips from VBF = +3.0 V at five fixed widths (1.95, 2.05, 2.15, 2.25, 2.35 us),
trapezoidal, the flip switch with its level-controlled driver, power-up holds and clamps of
20 fingers, the residue comparator with its tail node held in reset:

=========== ========================================= ============ =============== =========
corner      flip ratio                                RES          opening after   energy
                                                                   the strobe      (nJ)
=========== ========================================= ============ =============== =========
tt          0.823, 0.850, 0.858, 0.839, 0.784         1,1,0,0,0    17.6-17.8 ns    0.23-0.25
ss_cold     0.820, 0.848, 0.858, 0.843, 0.793         1,1,0,0,0    24.0-24.5 ns    0.16-0.17
ff_hot      0.822, 0.848, 0.855, 0.833, 0.776         1,1,0,0,0    15.4-15.8 ns    0.34-0.36
=========== ========================================= ============ =============== =========

RES changes sign between 2.05 and 2.15 us at every corner; the switch current at the
opening of the 2.15 us flip is -0.27, +0.33 and -0.51 mA (tt, ss_cold, ff_hot; ss_cold reads
late at +0.33 mA, about 1 mV at the inputs). Before the tail node's reset RES read
1,1,1,1,0 / 1,1,0,1,0 / 0,0,0,0,0 (doc/notes/residue-common-mode-decision.rst).
R(M1)+R(M2) 3.12 ohm with the 0.4 ohm of estimated wiring at tt (3.14 at ss_cold); largest
``|Vgs|`` of the switches 4.76 V at tt, 5.33 V at ff_hot (VHIGH 5.5 V). Under Gear at this
bench's steps the ratio at 2.15 us read 0.832 against 0.851 with the trapezoidal rule (an
earlier cell, doc/notes/flipsw-gear-flip-ratio.rst). Not run: R(M1)+R(M2) at ss, 70 C,
VHIGH 4.5 V; the residue comparator's offset with mismatch.

Sweep (``make sweep``)
----------------------

Not run end to end: a single flip takes 35 s (code 32) to 5 minutes (code 0) of CPU, so the
128 runs take hours (earlier cells). From a copy of the deck at code 32 only, tt, with the
cells of an earlier landing (clamps of one device each): the clamps carry 0.977
(from +3 V) and 0.979 (from -3 V) of the leftover current (plan >= 0.95), VHIGH's peak
current 0.32 and 0.85 mA (plan < 1 mA), LX settles in 0.47 us (plan <= 1 us), flip ratio
0.27 and 0.28 (code 32 gives 1.31 us, an early opening); VHAR_P reached -1.33 V and LX
-1.40 V (below the -0.7 V the clamps should hold): open. The search part of the sweep
(flips, loss) is not written yet.

Calibration (``make cal``)
--------------------------

Not run to its end yet: a run at tt was stopped after 37 CPU minutes without reaching its
14.5 ms, to free the machine for CI. The arming guard needs four clock edges after a flip,
so the bench's tone is 300 Hz (a flip every 1.67 ms), not the plan's three clock periods
(doc/notes/ctrl-arming-latency.rst).

Harvest (CI bench ``harvest``)
------------------------------

The whole macro with kf_ctrl co-simulated, Gear with trtol 7, the logic at a 10 ns time
unit, 2 us step limit (``signoff sim signoff/kimflip.toml harvest --corner C``), the cells
of this page (commit 22ed87d's cells), about 4 minutes of wall time a corner. The
clean-clone CI run (``.ci/run``, empty HOME, 8 cores, commit addc068, 1339 s; 366cfad the same in 1305 s) gave the same
figures at every corner and the reference's rows (``ref``: start-up 13.7 / 12.0 us at tt,
5.5 / 3.8 at ss_cold, 20.3 / 19.5 at ff_hot, 0 / 70 C; loop gain 0.364, 0.369, 0.361):

=========== ========= ========= ====== ======== ========== ====== ======= ======== ======== =========
corner      p_flip    p_noflip  gain   supply   code       flips  ratio   v_gate   v_drain  time
            (uW)      (uW)             (uW)     (search)          frozen  max (V)  max (V)  points
=========== ========= ========= ====== ======== ========== ====== ======= ======== ======== =========
tt          100.22    39.66     2.527  0.746    47 (32,    6      0.857   4.956    5.347    22,082
                                                48, 40,
                                                44, 46,
                                                47)
ss_cold     100.18    39.60     2.530  0.486    36 (32,    6      0.856   4.495    4.495    21,954
                                                48, 40,
                                                36, 38,
                                                37)
ff_hot      100.08    39.66     2.524  1.226    56 (32,    6      0.856   5.439    6.492    22,660
                                                48, 56,
                                                60, 58,
                                                57)
=========== ========= ========= ====== ======== ========== ====== ======= ======== ======== =========

Time points of the start-up (first 15 us): 273, 226, 242; of the first flip after the
freeze: 391, 429, 403 (budgets 2,000 and 1,500). The worst gate voltage is kf_ref's
XMPI/XMNI at ff_hot (VHIGH less 0.06 V); the worst drain voltage kf_flipsw's XMSS1. The
supply figure is the macro's transistors plus kf_ctrl's logic from the Liberty (0.007 uW).
The same at tt with a 0.2 us step limit (``--at tmax=0.2u``, once, because the residue
comparator's latch decides each code): the same codes (32, 48, 40, 44, 46,
47, frozen 47 at 15.625 ms), 100.17 uW (100.22 at 2 us), gain 2.527, supply 0.747 uW, ratio
0.8574 after the freeze (0.8575), v_gate_max 4.952 V, v_drain_max 5.352 V, 133,910 time
points.

Before (doc/notes/harvest-corner-stalls.rst): ss_cold calibrated to 36 and stalled in the
eighth flip, ff_hot crawled after its early openings (7 ms in 30 minutes in CI), both
behind the clamps' model body resistance and then, at ff_hot, the deep n-well diode cells;
ff_hot then read rating_gate 5.86 V (doc/notes/residue-gate-ratings-ff.rst). With the
residue comparator's tail held in reset but before the zero-crossing comparators' hold
during a flip, tt froze 45 (ratio 0.830). At tt with the first landing's cells of this
issue (24,905 time points): 99.49 uW, code 47, ratio 0.840; with a 0.2 us limit 99.50 uW,
the same codes, 137,064 points. Earlier runs on the way, tt:

- kf_ctrl as transistors (the first landing): not finished in 45 minutes at any corner.
- Co-simulated, trapezoidal (trtol 1 from XSPICE): one flip at 2.52 ms, then the step held
  at a few ns from the clock edge at 3.0 ms on (doc/notes/onset-clock-edge-crawl.rst);
  stopped after 15 CPU minutes.
- Co-simulated, trapezoidal with trtol 7: the supply ramp not finished in 4 CPU minutes.
- Gear with trtol 7, the logic at 1 ns: calibrated (frozen 46 after six flips) but
  "time reversal" errors from the logic's simulator at three flips, which void a run; with
  the d_cosim model's output delay at 10 ns: 13 such lines, the figures otherwise 98.8 uW,
  gain 2.49, code 43, ratio 0.782, 28,218 points (doc/notes/whole-macro-integration.rst).
- The same with the snubber's xhigh_po resistor: ss_cold and ff_hot stalled after early
  openings (doc/notes/flipsw-snubber-false-solution.rst).

Event benches (``benches/extra.toml``)
--------------------------------------

Each starts just before its event; ``--at tmax=2u,0.2u`` runs it at its own step limit and
at one ten times smaller. tt unless said.

=================================== ====================================== ====================================== ==========
bench                               at 2 us                                at 0.2 us                              agree
=================================== ====================================== ====================================== ==========
``onset`` (conduction after a       VHAR_N at VRECT 382.68 us, ZC_P falls  382.77 us, 607.63 us, 54.55 uA, states yes
flip from state A)                  607.48 us, sink 54.54 uA, states       0/1/1; 7,671 points
                                    0/1/1; 956 points
``onset --at dir=-1`` (from         383.07 us, ZC_N falls 599.15 us,       not run                                --
state B, once)                      states 1/0/1; 953 points
``flipev`` (code 32, the flip path  width 1.3289 us, ratio 0.2764, RES 1,  width 1.3282 us, ratio 0.2749, RES 1,  yes
from the zero crossing, state A)    no FWD after it; 388 points around the the same states; 373 points around the
                                    flip, 539 in all                       flip, 1,274 in all
``flipev --at dir=-1`` (code 32,    width 1.3292 us, ratio 0.2885, RES 0,  width 1.3286 us, ratio 0.2875, RES 0,  yes
from state B)                       no FWD after it; 454 points around the the same states; 402 points around the
                                    flip, 593 in all                       flip, 1,304 in all
``startup`` (supplies from 0 in     G-S at most 0.035 V, switches off at   0.018 V, off, READY 26.60 us; 626      states yes
10 us)                              the end, READY at 27.44 us; 190 points points
``startup``, ss_cold                0.191 V, off, READY 36.83 us; 161      0.078 V, off, READY 36.00 us; 590      states yes
``startup``, ff_hot                 0.385 V, off, READY 19.87 us; 160      0.006 V, off, READY 19.80 us; 561      states yes
=================================== ====================================== ====================================== ==========

The figures of this table are with the cells of commit 22ed87d and its successors (clamps
of 20 fingers, deep n-well junctions of their own, the zero-crossing comparators held during
a flip). G-S during the supply ramp: before the tie XGN works (BT - BB under about 1 V) the
deep n-well junction's displacement current lifts S by up to 1 V and G follows through Cgs
only, so G sits up to 0.3 V below S (switches firmly off) at both step limits; as the tie
takes over G snaps to S, and at 2 us Gear overshoots that snap to +0.19 / +0.39 V at ss_cold
/ ff_hot, 0.08 / 0.006 V at 0.2 us. The switches stay off at both limits; the positive
figure at 2 us is the integrator's, not defined by the circuit, and stays open
(doc/notes/startup-floating-driver.rst). The two flips that stalled the harvest before,
with these cells at 2 us: ``flipev --corner ff_hot --at code=32`` (an early opening, 0.87
us) 404 time points around the flip (11,711 before), ratio 0.040, RES 1, no FWD after it;
``flipev --corner ss_cold --at dir=-1 --at code=36`` (the eighth flip of the ss_cold
harvest) 381 points, ratio 0.855, RES 0 (a stall before). With the cells of the previous runs: startup
0.045 / 0.045 / 0.013 V at both limits; onset 382.68 / 382.77 us, ZC 608.29 / 608.31 us.
The onset bench no longer holds KILL high for its first 10 us: that guard against a pulse
from the one-shot's operating-point state is the .nodeset's job since the one-shot's keeper
cell (FLIP_G stays under 5 nV); with the guard, and these cells, ZC_P fell at 606.29 us at
2 us (963 points).

The onset figures are with the cells of this page; an earlier cell set gave 382.52 /
606.78 us. Without the ``.nodeset`` of the one-shot's keeper-held run and arm nodes, the
operating point at full supply left the run node set and the one-shot fired 10 us into the
onset bench (FLIP_G to 1.8 V, ZC_P falling at 1263 us): both the onset and the flip-path
benches now set those nodes idle and armed, as the power-up from zero leaves them.
The flip-path bench's logic stand-in clears ARMED at FLIP through an XSPICE flip-flop; the
deck integrates as the whole-macro benches do (Gear, trtol 7). With the trapezoidal rule and
the trtol of 1 that ngspice sets for XSPICE decks, the same cells gave ratio 0.2875 (state A,
1,242 points around the flip) and 0.3039 (state B, 3,943 points: the common mode of VHAR_P,
VHAR_N, LX and S alternating at every step). The flip-path figures above are with the
clamps of doc/notes/flipsw-clamp-body-resistance.rst; before them (trapezoidal) state A gave
width 1.3316 us, ratio 0.2879 / 0.2880 at 2 / 0.2 us, 1,647 / 1,477 points. Before its fixes: with the pulsed latch in
the flip switch the operating point left the latch half set and the switches never closed
(doc/notes/flipsw-pulsed-latch.rst); with the kit-gate latches in the one-shot the widths
were 23 ns apart and the 0.2 us run's snubber node ran to -1522 V
(doc/notes/oneshot-step-limits.rst, doc/notes/flipsw-snubber-false-solution.rst).
The zero-crossing comparator after an early opening (``flipev --at code=C``, 2 us, about
100 us after the flip): no FWD pulse at codes 24, 28, 32, 36; the earlier cell gave one at
28 and at 36, where VRECT fed 0.95 nC back (doc/notes/zcd-overload-false-forward.rst).

The review's cases
------------------

- ``make weak`` (R1): not run as a bench yet. A scratch run of kf_bridge and kf_zcd alone
  (the other blocks stood in by resistors), tt, VP = 2.4 V, flipping off, gave -6e-5 uW into
  the sink over 5-15 ms (20 pA of leakage), after the qualifier of
  doc/notes/zcd-false-forward.rst; before it, -0.63 uW.
- ``make phase`` (R1): not run yet.
- ``make supply-order`` (R5): not run yet. ``tests/test_ctrl.py`` (in CI) covers reset with
  READY low and KILL on a stuck flip on the logic alone.
- ``make rc-extremes`` (R2): the oneshot bench at ss_cold (res and cap high, 0 C) and
  ff_hot (low, 70 C): see the one-shot table.
