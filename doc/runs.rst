kimflip: recorded runs
======================

The figures of CI's benches (``signoff/kimflip.toml``) from a named clean-clone CI run, the
runs of the benches that CI does not run (``benches/extra.toml``, ``make X``), and block
runs made while designing, with the command that made each figure. Every figure here is
from the schematic (transistors with junction areas and estimated wire loads; no layout is
drawn yet). "Not run" says what has not been run yet.

Block runs of the residue comparator's pre-bias tail (before its CI run)
-----------------------------------------------------------------------

kf_residue's NMOS pair pre-biased while STROBE is high (XNTW) and its tail node's reset
device at W 80, the sweep's search from both starts, the harvest's frozen code in the flip
path (doc/notes/residue-drain-memory.rst). Schematic, ``signoff sim signoff/kimflip.toml
BENCH`` on this machine (every bench's rating lines made from the cells of the run), unless
a scratch configuration is named.

- The fault, on the cell before this change, at ss_cold: sweep from state B first codes 32,
  48, 40, 44 (read early), 46, 45, frozen 44, loss 0.0179; from state A first 43, loss
  0.0014. harvest: code 44, code_loss 0.0179, flip ratio after the freeze 0.840.
- sweep, both starts: codes 51 / 43 / 56 at tt / ss_cold / ff_hot (best 51 / 42 / 56 in both
  directions), loss 0 / 0.0016 / 0, six flips; rating_gate_sweep 4.90 / 4.53 / 5.41 V,
  rating_drain_sweep up to 6.38 V; pts_max 585 / 585 / 587; about 17 minutes a run with
  eight simulations on eight cores.
- harvest: 100.23 / 100.14 / 99.98 uW, gain 2.528 / 2.527 / 2.523, supply 4.153 uW at tt,
  codes 51 / 43 / 56 after six flips, flip ratio after the freeze 0.857 / 0.855 / 0.855,
  code_loss 0 / 0.0016 / 0 (the climb: 6, 8 and 6 flips), v_gate_max 5.14 / 4.61 / 5.626 V
  (ff_hot: XBP2, listed), v_drain_max up to 6.37 V; 23,766-25,076 time points.
- resoff, 30 samples a corner, 3 sigma about the mean (signoff's figure, the worse sign) at
  -0.7 / 0 / 1.2 / 2.5 / 3.0 V in: tt 3.72 / 3.70 / 2.13 / 2.38 / 2.45 mV, ss_cold 3.80 /
  3.67 / 2.26 / 2.42 / 2.63, ff_hot 3.82 / 3.83 / 2.08 / 2.35 / 2.42. resrange: no wrong
  decision at any corner, decisions within 6.7 / 12.7 / 5.5 ns. resopen (ff_hot): decisions
  3.9 and 5.4 ns after the strobe, margin 9.82 ns.
- sweepoff: codes 51 / 43 / 57 with the offset at +4.3 mV, loss_offp 0 / 0.0016 / 0.0168
  (ff_hot listed, as before); 51 / 42 / 56 at -4.3 mV, loss_offn 0. tswap: 0.847 / 0.829 /
  0.855 (frozen at 0 C, run at 70 C) and 0.854 / 0.752 / 0.863 (70 to 0 C) at tt / ss_cold /
  ff_hot.
- The same decisions at a ten times smaller step limit: the sweep's flip path at ss_cold
  (scratch configuration), codes 43 and 44 from each direction with CAL_DONE low, at 200 and
  20 ns: RES 1, 0, 0, 1 for 43 from A, 43 from B, 44 from A, 44 from B at both.
- Crossings (``signoff sim benches/crossings.toml BENCH --samples 0`` at ff_hot_lo,
  ss_cold_rclo, ff_hot_rchi, tt_vdd_hi_vh_lo, tt_vdd_lo_vh_hi): resoff's nominal offsets
  within 0.1 mV (its search's step) at all five common modes at each; flip: RES 1, 1 at
  1.95 and 2.05 us (4.9 to 11.3 mA still flowing at the opening) and 0, 0 at 2.25 and
  2.35 us (-5.0 to -11.2 mA) at each; at 2.15 us (-0.59 to +0.34 mA, about 2 mV) RES 1,
  except 0 at ff_hot_rchi.
- The clean-clone CI run of commit 096b2d1 (``.ci/run``, empty HOME; 2,250 s; SIGNOFF OPEN
  with every failure listed) gave the same figures for every bench above, and: cal, 10
  samples and the nominal run a corner, flip ratio 0.857-0.858 / 0.854-0.857 / 0.845-0.855,
  codes 51 / 39-44 / 56-57, pts_max 567 / 529 / 563; oneshot, 30 samples a corner, w0 at
  most 0.780 / 1.165 / 0.622 us, w63 at least 4.082 / 5.101 / 3.226 us, step_min at least
  7.86 / 9.17 / 7.18 ns, 228-238 points a pulse; the planted fault por_cap caught.
- Tried first and dropped (doc/notes/residue-drain-memory.rst): D1 and D2 joined by PMOS
  switches. Joined whenever the window was closed: rating_gate_sweep 6.02 V at ff_hot.
  Joined while STROBE was high: loss 0.0017 at ss_cold, but the clean-clone CI run of
  commit 60390f5, stopped after 45 minutes, read 5.85 V on the switches in the harvest at
  ff_hot (5.31 V at tt).

Block runs of the previous landing (before its CI run)
------------------------------------------------------

The residue comparator with complementary inputs, the one-shot with its DAC steered at the
drain, the benches that read the circuit once, and the glue's strobe gate. The sections
after this one keep the runs of the cells before it where they say so. Every figure is from
the schematic; CPU on this machine, which ran the same old one-shot bench in 231 s against
about 92 s a run in the earlier CI.

- Residue comparator (``signoff run`` of a scratch configuration with its benches alone,
  ``--only spec -j 2``): 3 sigma about the mean at -0.7 / 0 / 1.2 / 2.5 / 3.0 V in, 30
  samples a corner: tt 3.49 / 3.52 / 1.69 / 2.09 / 2.04 mV, ss_cold 3.53 / 3.34 / 1.97 /
  2.05 / 2.12, ff_hot 3.57 / 3.57 / 4.24 / 2.10 / 2.09 (the largest of the two signs);
  about 9 CPU s and 190-199 time points a run. resrange: no wrong decision at +-5 mV over 12
  common modes from -0.7 to 3.0 V at any corner; outputs VDD/2 apart within 7.9 / 12.6 /
  5.4 ns of the strobe. resopen (ff_hot): the decision ends 10.0 ns before the switches
  open (10.8 at tt, 14.9 at ss_cold, outside CI). The same decisions at a ten times smaller
  step limit: resopen ff_hot (1 / 0.1 ns: margins 10.04 / 9.81 ns), resoff ss_cold (50 / 5
  ns: identical offsets), resrange ss_cold (20 / 2 ns).
- Common mode at the strobe (sweep, 64 codes both ways): tt -0.008 to 2.507 V, ss_cold
  -0.026 to 2.504 V, ff_hot 0.003 to 2.499 V (1.51 V at ss_cold, code 32, during a search).
- One-shot (``signoff sim signoff/kimflip.toml oneshot``, 100 ns step limit, trtol 1):
  w0 0.743-0.755 / 0.970-1.101 / 0.595-0.610 us, w63 4.109-4.170 / 5.155-5.699 /
  3.230-3.298 us, step_min 9.25-9.81 / 11.59-13.79 / 7.43-7.64 ns at tt / ss_cold / ff_hot
  (3, 6 and 10 samples with the nominal run; ramp MIM 23.5 um only in the tt runs and the
  later ones); about 325 time points a pulse; 64 widths within 1.27 ns of a run at a ten
  times smaller step limit (ff_hot); half unit 0.49-0.51 / 0.50-0.51 / 0.46-0.48 of a code
  over codes 36-56; p_avg 3.49 uW at tt (0.17 before: the units run between pulses). At tt,
  nominal, quiet machine: 172 s and 326 points a pulse at the 100 ns limit, 164 s and 267
  at 400 ns, 170 s and 259 at 1 us (widths within 2 ns): the step limit is not what costs.
- Offset searches (``sweepoff``, offset forced to 4.3 mV, this landing's cells): codes 51,
  42, 56 at tt, ss_cold, ff_hot with no loss at -4.3 mV; at +4.3 mV code 57 against the best
  56 at ff_hot, a loss of 0.0168 (listed); about 5.7 minutes for the three corners.
- Temperature swap (``tswap``, every corner): frozen at 0 C and run at 70 C, and back:
  0.854 / 0.829 / 0.854 and 0.861 / 0.755 / 0.864 at tt / ss_cold / ff_hot. At ss_cold the
  width at the frozen code moved from 2210 to 2030 ns between 0 and 70 C (code 43) and from
  2228 to 2416 ns (code 46): 8%, against 1.4% with the previous one-shot; not analysed yet.
- Harvest (``signoff sim signoff/kimflip.toml harvest``, all three corners, 9.3 minutes on
  three cores): 100.16 / 99.80 / 99.99 uW at tt / ss_cold / ff_hot, gain 2.526 / 2.518 /
  2.523, supply 4.15 uW at tt (2.68 and 6.95 at ss_cold and ff_hot, for reference), codes
  51 / 44 / 56 after six flips, flip ratio after the freeze 0.857 / 0.840 / 0.856; v_gate_max
  5.645 V at ff_hot (kf_residue, doc/notes/residue-opening-kick.rst; listed). At ss_cold
  the real logic froze code 44 where the sweepoff bench's best is 42 (0.857): a state-A
  decision biased early, mended since (doc/notes/residue-drain-memory.rst).
- kf_ref with READY's cascode: harvest at ff_hot 100.03 uW, kf_ref's largest gate voltage
  4.94 V (5.44 before; doc/notes/ref-ready-gate-rating.rst).
- The planted fault por_cap (``tests/cases/fault_por_cap.patch`` on a copy, ``ref`` at tt):
  POR_N's delay 97-290 us, the four por_delay rows missed.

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

Start-up from a 100 us supply ramp (6.5 ms, 2 us step limit), POR_N with both supplies
ramping, with VHIGH first (VDD on a 400 us ramp), with VDD first, and after a VDD dip to
0.5 V; the loop gain at 1 Hz on two more copies (the loop-break capacitors 1 pF in the
transient, 1 F by ``alter`` for the ac analysis: doc/notes/ref-bench-break-capacitors.rst).
The clean-clone CI run of commit 08bcc78, each corner at 0 / 70 C:

=========== ============= ========== ============= ============= ============== ========== ===========
corner      t_start_us    loop_gain  t_por_us      t_por_vh_us   vdd_on /       IBOS (nA)  power (uW)
            (row <= 500)  (<= 0.9)   (>= 500)      (>= 500)      vdd_off (V)
=========== ============= ========== ============= ============= ============== ========== ===========
tt          15.5 / 11.9   0.364      1511 / 969    1485 / 895    1.45 / 1.28,   18.4 /     0.39 / 0.53
                                                                 1.15 / 0.96    25.6
ss_cold     9.9 / 5.5     0.369      2063 / 1314   2045 / 1241   1.51 / 1.34,   15.1 /     0.29 / 0.40
                                                                 1.21 / 1.02    21.4
ff_hot      20.8 / 19.2   0.361      1062 / 686    1027 / 607    1.39 / 1.22,   23.2 /     0.54 / 0.73
                                                                 1.10 / 0.90    31.9
=========== ============= ========== ============= ============= ============== ========== ===========

About 3,300 time points and 10 s a run (9 runs, 81 s). The VDD-first and dip figures
(t_por_vd_us, t_por_dip_us) are within a few tens of us of t_por_us. With 10 mismatch
samples (``--samples 10``): loop gain 0.23-0.55; t_por_vh_us at ff_hot 563-643 us; vdd_on
at ss_cold at most 1.530 V. Before the bench's fix, ss_cold at 0 C took 28 CPU minutes
(34,052 points and 253 CPU s for the first 400 us, against 811 points and 0.4 s with 1 pF).
kf_ref's power at ff_hot, 70 C (0.73 uW, with POR_N) is over the plan's 0.5 uW budget; at
tt, 27 C it is 0.44 uW.

One-shot (CI bench ``oneshot``, ``signoff sim signoff/kimflip.toml oneshot``)
-----------------------------------------------------------------------------

The cell with the compare resistor of xhigh_po and high_po in parallel, the half unit on
CAL_DONE, the run and arm nodes held by keepers; trtol 1, 50 ns step limit; CAL_DONE high
(frozen). 30 mismatch samples a corner in CI (worst over the samples; bad_pulses 0 in all
runs):

=========== ============== ============== ============== ============ ============== ===========
corner      w0 (us)        w63 (us)       step_min (ns)  p_avg (uW)   points a pulse CPU a run
            row <= 1.2     row >= 3.0     row >= 0
=========== ============== ============== ============== ============ ============== ===========
tt          0.608-0.645    5.026-5.278    13.59-14.63    0.082-0.106  384-390        about 92 s
ss_cold     0.763-0.820    6.375-7.217    17.36-19.44    0.048-0.070  379-392        about 92 s
ff_hot      0.474-0.508    3.910-4.052    9.74-10.71     0.138-0.170  389-393        about 92 s
=========== ============== ============== ============== ============ ============== ===========

(30 samples and the nominal run a corner, the clean-clone CI run of commit 08bcc78; nominal w0 0.631 / 0.783 / 0.499 us, w63
5.187 / 6.652 / 3.999 us, step_min 14.46 / 19.35 / 10.04 ns. CPU: 93 runs, 8,535 s of run
time on a loaded 8-core machine.)

The 64 widths at a 50 ns and a 5 ns step limit (``--corner tt --at tmax=5n``, nominal): within
1.0 ns, the 5 ns run longer by 0.32-1.00 ns (131,610 time points); w0 0.6310 / 0.6314 us,
w63 5.1865 / 5.1873 us, step_min 14.46 / 14.17 ns. Points a pulse stay about 390 against the
budget of 80 (row oneshot_points, listed): the attempts with larger steps and looser
tolerances are in doc/notes/oneshot-point-budget.rst.

Temperature (``signoff sim signoff/kimflip.toml oneshot --corner C --samples 0 --at
temp=0,27,70``; ss with res and cap high and VDD 1.62 V, ff with both low and VDD 1.98 V,
as the corners), widths in us at 0 / 27 / 70 C:

=======  =====================  =====================  =====================
corner   code 0                 code 32                code 63
=======  =====================  =====================  =====================
tt       0.627 / 0.631 / 0.632  1.329 / 1.337 / 1.345  5.202 / 5.187 / 5.180
ss       0.783 / 0.781 / 0.768  1.678 / 1.676 / 1.685  6.652 / 6.484 / 6.470
ff       0.492 / 0.497 / 0.499  1.024 / 1.029 / 1.035  4.008 / 4.005 / 3.999
=======  =====================  =====================  =====================

The largest spread is +-1.4% (ss, code 63) against +-4%; the resistor alone holds within
+-0.1% over 0-70 C at each resistor corner (doc/notes/oneshot-temperature.rst). Headroom: LEV
0.763 V at code 63 at ss_cold, the comparator's tail at about 9 mV and 17 mV of overdrive
(about 150 ns of delay: little room); at 70 C and VDD 1.62 V LEV is 1.09-1.29 V from ss to
ff and W63 at ff reads 0.25% shorter than at 1.98 V.

The half unit (``--at frozen=0,1``): at the codes the searches end on, 0.551 / 0.525 / 0.556
of a code (tt / ss_cold / ff_hot, nominal); at ff_hot with 5 samples, codes 36-56, 0.444-0.600
(sample means 0.515-0.532); at codes 1, 32 and 63, 0.34-0.62; at low codes, where no search
ends, down to 0.09 (doc/notes/oneshot-half-unit-charge.rst).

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

Sweep (CI bench ``sweep``, ``signoff sim signoff/kimflip.toml sweep --corner C``)
---------------------------------------------------------------------------------

The 64 codes as single flips from VBF = +3 V and -3 V (CAL_DONE high), kf_ctrl's search rule
on the same flips (CAL_DONE low), the frozen code's flips, and the search again with the
residue comparator's offset forced to +3 and -3 sigma (6.3 mV at 2.5 V in, 15.1 mV at 0 V
in) by a source in series with its LX input; Gear, 200 ns step limit
(doc/notes/residue-trapezoidal-decision.rst), codes set by ``alter``:

=========== ============= ====== ====== ============ ============ ============ ================ ========== =========
corner      best code     flips  loss   loss_offp    loss_offn    ratings      strobe to        points a   run time
            (ratio p / n)                (code)       (code)       gate/drain   opening          flip, max
=========== ============= ====== ====== ============ ============ ============ ================ ========== =========
tt          47 (0.8579 /  6      0      0.0080 (48)  0.0095 (46)  4.95 / 5.14  16.6 ns,         533        about
            0.8571)                                                            0.19 code                   30 min
ss_cold     41 (0.8577 /  6      0      0 (41)       0.0162 (42)  4.53 / 4.53  22.1 ns,         513
            0.8558)                                                            0.30 code
ff_hot      53 (0.8545 /  6      0      0 (53)       0.0153 (54)  5.44 / 6.13  15.2 ns,         554
            0.8547)                                                            0.14 code
=========== ============= ====== ====== ============ ============ ============ ================ ========== =========

(148 single flips a run, about 410 points a flip on average; the clean-clone CI run of commit 08bcc78, 5,403 s of run time for
the three.) The search froze the sweep's best code at every corner (row search_loss 0).
With the offset forced to -3 sigma (15.1 mV at 0 V in) it froze one code off and lost
0.0162 at ss_cold and 0.0153 at ff_hot, over the 0.01 of the row (listed).

The strobe-to-opening delay is FLIP's fall to the switches' opening, in codes at the
optimum's code step. From the first full runs (the cells of this page, a loaded machine):
the clamps carry 0.96-0.99 of the leftover current at codes 0 and 32; the lowest node
voltages -0.77 to -0.86 V (the plan's -0.7 V); LX settles within 0.42-0.68 us; VHIGH's peak
current up to 1.09 mA at ss_cold (the plan's 1 mA).

Calibration (CI bench ``cal``, ``signoff sim signoff/kimflip.toml cal --corner C``)
-----------------------------------------------------------------------------------

Seven single flips of the real flip path through top/kimflip.spice (zero-crossing
comparators, glue, one-shot, switches, residue comparator, reference), each from 30 us
before the zero crossing of the specification's 60 uA, 200 Hz harvester, kf_ctrl's rule in
the deck, one mismatch sample a run; the ratio is the seventh flip's, with the frozen code:

=========== ===================== ============= =============== ===========
corner      ratio (row >= 0.75)   frozen code   points a flip   CPU a run
=========== ===================== ============= =============== ===========
tt          0.8569-0.8583         47-48         479-673         about 70 s
ss_cold     0.8487-0.8580         40-42         466-511
ff_hot      0.8426-0.8558         53-54         499-547
=========== ===================== ============= =============== ===========

(10 samples and the nominal run a corner, the clean-clone CI run of commit 08bcc78, 2,325 s of run time for 33 runs.) An earlier
run of this bench, with the residue comparator's tail reset device at W 10 um, read 0.738 in
one ss_cold sample: a state-B flip decided with VHAR_N below VSS, where the comparator takes
no decision (doc/notes/residue-negative-common-mode.rst); with the present cell every sample
holds.

Residue comparator offset (CI bench ``resoff``)
-----------------------------------------------

kf_residue alone, a binary search over its input (13 decisions, 0.06 mV) at 2.5 V, 0 V and
-0.5 V in, one sample a run, 30 a corner:

=========== ============================ ============================ ==================
corner      2.5 V in: mean, sigma,       0 V in: mean, sigma,         -0.5 V in
            3 sigma about the mean (mV)  3 sigma about the mean (mV)
=========== ============================ ============================ ==================
tt          0.31, 1.98, 6.2              0.79, 3.71, 11.9             no decision
ss_cold     0.30, 1.78, 5.6              0.59, 2.83, 9.1              no decision
ff_hot      0.32, 2.10, 6.6              1.05, 5.02, 16.1             no decision
=========== ============================ ============================ ==================

(30 samples a corner, the clean-clone CI run of commit 08bcc78; budget 5 mV: rows residue_offset_cm25, residue_offset_cm0 and
residue_offset_cmneg listed.)

At -0.5 V in it takes no decision: RES reads 1 for every input within +-250 mV
(doc/notes/residue-negative-common-mode.rst, with the 40/2 input pair that was tried).

Temperature swap (CI bench ``tswap``, tt)
-----------------------------------------

The search at 0 C froze code 47 and its flip at 70 C read 0.8509; frozen at 70 C, code 47
again, and at 0 C 0.8605 (rows tswap_0to70, tswap_70to0, >= 0.75); the width at code 47 is
2145.5 ns at 0 C and 2152.1 ns at 70 C. kf_rxhigh's temperature term follows ``option temp``
set after each reset (+0.0634 at 0 C and -0.1057 at 70 C against the kit's +0.0635 and
-0.106; doc/notes/tswap-temperature-after-reset.rst). 20 flips, up to 422 points a flip,
119 s (the clean-clone CI run of commit 08bcc78).

Arming (CI bench ``arming``)
----------------------------

Bridge, zero-crossing comparators, glue and the co-simulated kf_ctrl with the 4 kHz clock,
one conduction half period and the next crossing of the specification's harvester, VRECT at
3.0 V, one comparator's offset forced to -10 or +10 mV (the plan's 3 sigma; kf_zcd's own
offset with mismatch is not measured yet), both half periods:

=========== ============================= =========================== ============== ==========
corner      half periods without ARMED    low side's drop at the      TRIG against   points
            (row = 0), four cases         peak forward current        the crossing   a run
=========== ============================= =========================== ============== ==========
tt          0                             62.4 mV                     -102 / +139 us 2,008-2,022
ss_cold     0                             60.3 mV                     -102 / +145 us 2,019-2,026
ff_hot      0                             67.4 mV                     -95 / +128 us  2,085-2,099
=========== ============================= =========================== ============== ==========

(-10 / +10 mV of offset; the clean-clone CI run of commit 08bcc78, 66 s of run time for 12 runs.) The drop is far past the
falling threshold less 10 mV (-25 mV), so kf_bridge and kf_zcd were not changed.

Harvest (CI bench ``harvest``)
------------------------------

The whole macro with kf_ctrl co-simulated, Gear with trtol 7, the logic at a 10 ns time
unit, 2 us step limit (``signoff sim signoff/kimflip.toml harvest --corner C``), 27.6 ms:
the search, a half period measured after a flip with the frozen code (20.1-22.6 ms), then
FLIP_EN low and a half period without flipping (25.1-27.6 ms). The clean-clone CI run of
commit 08bcc78 (``.ci/run``, empty HOME, 8 cores, 2282 s in all):

=========== ========= ========= ====== ======== ========== ====== ======= ======== ======== =========
corner      p_flip    p_noflip  gain   supply   code       flips  ratio   v_gate   v_drain  time
            (uW)      (uW)             (uW)     (search)          frozen  max (V)  max (V)  points
=========== ========= ========= ====== ======== ========== ====== ======= ======== ======== =========
tt          100.15    39.63     2.527  0.783    47 (32,    6      0.858   4.954    5.137    24,130
                                                48, 40,
                                                44, 46,
                                                47)
ss_cold     100.14    39.63     2.527  0.510    41 (32,    6      0.855   4.463    4.502    23,816
                                                48, 40,
                                                44, 42,
                                                41)
ff_hot      99.99     39.63     2.523  1.288    53 (32,    6      0.856   5.436    6.273    24,760
                                                48, 56,
                                                52, 54,
                                                53)
=========== ========= ========= ====== ======== ========== ====== ======= ======== ======== =========

Time points of the start-up (first 15 us): 285, 288, 215; of the first flip after the
freeze: 413, 391, 308 (budgets 2,000 and 1,500). At ss_cold kf_ctrl leaves reset when POR_N
rises (2.1 ms after the ramp), after the first crossing, so its search starts at 5 ms and
CAL_DONE rises at 18.1 ms (15.6 ms at tt and ff_hot). Run time 433 s for the three. The
same at tt with a 0.2 us step limit (``--at tmax=0.2u``, once, because the residue
comparator's latch decides each code; the cells of commit 08bcc78): the same codes (32, 48,
40, 44, 46, 47, frozen 47), 100.14 uW (100.15 at 2 us), gain 2.526, supply 0.786 uW, ratio
0.8579 after the freeze (0.8576), v_gate_max 4.951 V, v_drain_max 5.042 V, 147,425 time
points (400 around the flip). The
figures of the previous landing (commit addc068, before the half unit, the temperature-stable
one-shot, POR_N and the residue comparator's change) follow.

Previous landing (commit addc068): 100.22 / 100.18 / 100.08 uW, gain 2.527 / 2.530 / 2.524,
codes 47 / 36 / 56, ratio after the freeze 0.857 / 0.856 / 0.856, 22,082 / 21,954 / 22,660
time points; of the start-up 273, 226, 242; of the first flip after the freeze: 391, 429,
403. The worst gate voltage is kf_ref's
XMPI/XMNI at ff_hot (VHIGH less 0.06 V); the worst drain voltage kf_flipsw's XMSS1. The
supply figure is the macro's transistors plus kf_ctrl's logic from the Liberty (0.007 uW).
The same at tt with a 0.2 us step limit then: the same codes (32, 48, 40, 44, 46,
47, frozen 47 at 15.625 ms), 100.17 uW (100.22 at 2 us), gain 2.527, supply 0.747 uW, ratio
0.8574 after the freeze (0.8575), v_gate_max 4.952 V, v_drain_max 5.352 V, 133,910 time
points.

Before (doc/notes/harvest-corner-stalls.rst): ss_cold calibrated to 36 and stalled in the
eighth flip, ff_hot crawled after its early openings (7 ms in 30 minutes in CI), both
behind the clamps' model body resistance and then, at ff_hot, the deep n-well diode cells;
ff_hot then read rating_gate 5.86 V (doc/notes/residue-gate-ratings-ff.rst). With the
residue comparator's tail held in reset but before the zero-crossing comparators' hold
during a flip, tt froze 45 (ratio 0.830). At tt with an earlier cell set of that landing
(24,905 time points): 99.49 uW, code 47, ratio 0.840; with a 0.2 us limit 99.50 uW,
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
- ``make supply-order`` (R5, T4; ``signoff sim benches/extra.toml order --corner tt --at
  vd_at=0,100u --at vh_at=0,100u --at temp=0,70``, RST_N high from 1 ns, 14.5 ms, kf_ref
  with POR_N): all eight runs ended with code 47, CAL_DONE high after six flips, the longest
  FLIP 2.20 us; POR_N rose 1482-1518 us after the supplies at 0 C and 969-991 us at 70 C;
  about 14,000 time points a run, 1,231 CPU s in all. The co-simulated logic takes no
  deposits (its wrapper reads no arguments and has no supply of its own), so arbitrary
  register states are deposited in the Icarus power-up test instead (tests/test_powerup.py,
  in CI: unknown flops, three random deposits and every flop opposite to its reset value,
  RST_N and READY high from time 0, POR_N rising at 563 us, all end known and in reset;
  without the POR_N pulse the outputs stay unknown, as they must). ``tests/test_ctrl.py``
  covers reset with READY low and KILL on a stuck flip on the logic alone.
- ``make rc-extremes`` (R2): the oneshot bench at ss_cold (res and cap high, 0 C) and
  ff_hot (low, 70 C): see the one-shot table.

Corner crossings (``make crossings``: ``signoff sim benches/crossings.toml BENCH --corner C``)
----------------------------------------------------------------------------------------------

Each block's shortest bench, once, outside CI, at the crossings that the specification's
ranges allow, beside the three sign-off corners (ss_cold is already slow, cold, VDD 1.62 V,
VHIGH 4.5 V). The crossings (``benches/crossings.toml``): ff_hot_lo (ff, 70 C, VDD 1.62 V,
VHIGH 4.5 V, R and C low), ss_cold_rclo (ss, 0 C, VDD 1.62, VHIGH 4.5, R and C low),
ff_hot_rchi (ff, 70 C, VDD 1.98, VHIGH 5.5, R and C high), tt_vdd_hi_vh_lo (tt, 27 C, VDD
1.98, VHIGH 4.5) and tt_vdd_lo_vh_hi (tt, 27 C, VDD 1.62, VHIGH 5.5). Schematic, nominal
(no mismatch), run on the cells of this landing except where a row says otherwise.

Reference (``ref``; its rows' limits in brackets; each pair at 0 / 70 C):

================= ============ ============ ============ ======================== ===========
crossing          t_start (us) loop gain    POR_N (us)   trip on, off (V)         IBOS (nA)
                  [<= 500]     [<= 0.9]     [>= 500]     [<= 1.55; >= 0.6]
================= ============ ============ ============ ======================== ===========
ff_hot_lo         4.0 / 1.9    0.369-0.379  1148 / 732   1.38, 1.22 / 1.08, 0.90  20.4 / 28.4
ss_cold_rclo      6.1 / 1.8    0.371-0.382  1264 / 816   1.54, 1.37 / 1.25, 1.06  20.1 / 28.0
ff_hot_rchi       23.6 / 20.0  0.348-0.361  1730 / 1098  1.37, 1.18 / 1.07, 0.86  17.6 / 24.6
tt_vdd_hi_vh_lo   7.5 / 1.9    0.369-0.380  1548 / 958   1.45, 1.27 / 1.15, 0.95  17.6 / 24.6
tt_vdd_lo_vh_hi   3.5 / 1.9    0.350-0.363  1440 / 924   1.45, 1.29 / 1.16, 0.97  19.6 / 27.2
================= ============ ============ ============ ======================== ===========

Every row of the bench holds at every crossing; the closest is POR_N's trip at ss with R and
C low at 0 C, 1.540 V against 1.55 V. 42-73 CPU s a crossing (both temperatures).

Zero-crossing comparators (``zcd``; thresholds in mV, delays at 75 V/s):

================= ======= ======== ========== ========== ========== ========= ======== =====
crossing          rise    fall     delay rise delay fall held       qual trip release  I (nA)
================= ======= ======== ========== ========== ========== ========= ======== =====
ff_hot_lo         +1.69   -18.47   8.2 us     14.0 us    VDD, VDD   1.10 V    18.0 us  98
ss_cold_rclo      +1.75   -13.46   10.9 us    18.2 us    VDD, VDD   1.59 V    12.6 us  88
ff_hot_rchi       +1.71   -18.72   8.4 us     15.9 us    VDD, VDD   1.35 V    27.1 us  99
tt_vdd_hi_vh_lo   +1.86   -15.82   9.4 us     17.3 us    VDD, VDD   1.39 V    20.3 us  94
tt_vdd_lo_vh_hi   +1.86   -15.69   9.4 us     16.5 us    VDD, VDD   1.38 V    16.4 us  92
================= ======= ======== ========== ========== ========== ========= ======== =====

The overload case (VHAR_P at -1.2 V then -0.7 V) kept ZC high at every crossing. 245-275
CPU s a run (44,000 time points).

Arming (``arming``, the deck's default case: half = 1, no forced offset): every crossing armed
(unarmed_halves 0), TRIG 17.9-19.4 us after the crossing, the forward drop at the peak
current 60.3-67.4 mV; 2,020-2,099 time points, about 8 CPU s a run.

Flip path (``flip``, five widths 1.95-2.35 us from VBF = +3 V) with the residue comparator of
the previous landing: flip ratios 0.816-0.860 at the five widths, t_open 17.2-21.6 ns, at every
crossing; at tt_vdd_lo_vh_hi (VDD 1.62 V, VHIGH 5.5 V) that comparator's RES read 0 at
1.95 and 2.05 us (11.3 and 5.8 mA at the opening, which must read 1) and 0 at 2.25 us (right):
its decisions there did not follow its input. 19-29 CPU s a run.
With this landing's complementary comparator (``flip`` and ``resoff`` at every crossing, run
on this landing's cells): RES read 1 at 1.95 and 2.05 us (4.9-11.3 mA from LX to VHAR_N at
the opening) at every crossing, and 1 at 2.15 us (-0.60 to +0.33 mA, under 2 mV of input,
within the offset); the two late widths' RES was kept from tt_vdd_lo_vh_hi alone, 0 at both;
and
the nominal offset at -0.7, 0, 1.2, 2.5 and 3.0 V in was within 0.1 mV (the search's
resolution) at every crossing; 25-31 and 11-13 CPU s a run
(doc/notes/residue-low-vdd-crossing.rst).

One-shot layout: the device kinds (``make layout-devices``)
-----------------------------------------------------------

``layout/kf_oneshot.py devices`` draws each device kind that kf_oneshot uses, alone, with
klayout.db (g5v0d10v5 PMOS 2/20 and NMOS 2/0.5 with their taps, a 10 x 10 um
cap_mim_m3_1, xhigh_po and high_po of 0.35 x 10 um with a substrate tap, and an hd inv_1
beside a tap cell from the kit's GDS), and ``signoff run layout/devices.toml --only
drc,lvs`` checks them: DRC (the kit's KLayout deck and Magic's full rules) 6 of 6 clean, LVS
6 of 6 matched, 11 s in all. On the way: a PMOS of L = 20 um with one tap failed LU.3 (its
drain 20 um from the tap; a tap at each end), li.5 (0.08 um of li beyond the end contacts),
mcon spacing 0.19 um and m1's 0.083 um2 area, a substrate tap's licon.7 (0.12 um of tap in
one direction). The array itself is not drawn yet.

This landing's CI run and the runs after it
-------------------------------------------

The clean-clone CI run of commit 9a4e5b4 (``.ci/run``, empty HOME, this 8-core machine) was
stopped after 59 minutes: the 44 tests had passed, and ``signoff run`` had finished harvest,
cal, the sweep at tt and 32 of the oneshot bench's 93 runs, while the sweep's 40-minute
time-out had ended its ss_cold and ff_hot runs on the fully loaded machine (now 90 minutes).
Its figures: harvest as in the block runs above (the runs are deterministic: the same
figures to every digit); cal, flip_ratio over 10 samples a corner 0.854-0.858 / 0.851-0.858
/ 0.853-0.856, frozen codes 50-51 / 35-44 / 56, the flip timing error at code 32 816-914 /
111-542 / 1125-1147 ns early and at the frozen code -46 to +21 / -63 to -13 / -8 to +35 ns,
494-588 points at most a flip; sweep at tt, 6 flips, loss 0, best code 51 (0.8581 and
0.8571), common mode at the strobe -0.008 to 2.508 V, v_gate_max 4.90 V, 574 points at most
a flip; oneshot at tt with 30 samples (trtol 1), w0 0.727-0.781 us, w63 4.083-4.300 us,
step_min 9.35-10.00 ns, 321-329 points a pulse, 290-370 s a run.

After it, on the final cells, each remaining bench at every corner with its samples
(``signoff sim signoff/kimflip.toml BENCH``): sweepoff (offp 0 / 0 / 0.0168, offn 0),
tswap (0.854, 0.829, 0.854; 0.861, 0.755, 0.864), resoff (3 sigma at most 3.32 / 3.26 /
3.85 / 2.10 / 2.12 mV at -0.7 / 0 / 1.2 / 2.5 / 3.0 V), zcdoff (sigma 2.43-2.45 mV ZC_P,
2.55-2.59 mV ZC_N), resrange (0 wrong), resopen (10.33 ns), arming (0 unarmed halves,
2,008-2,163 points), ref (every row met; POR_N trip on 1.513 V at ss_cold, 0 C); sweep at
ss_cold and ff_hot (6 flips each, loss 0.0014 and 0, v_gate_max 4.53 and 5.41 V, v_drain_max
4.82 and 6.39 V, up to 575 and 605 points a flip, 40-45 minutes a run with the other cores
busy); oneshot at ss_cold, three samples at trtol 1 and at trtol 3 (doc/notes/oneshot-point-budget.rst).
