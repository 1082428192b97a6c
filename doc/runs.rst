kimflip: recorded runs
======================

Runs of the benches that CI does not run (``benches/extra.toml``, ``make X``), and block
runs made while designing, with the command that made each figure. Every figure here is
from the schematic (transistors with junction areas and estimated wire loads; no layout is
drawn yet). "Not run" says what has not been run yet.

Zero-crossing comparators (``make zcd``: ``signoff sim benches/extra.toml zcd``)
--------------------------------------------------------------------------------

=========== ============ ============ ============ ============ =============== ========
corner      rise (mV)    fall (mV)    delay rise   delay fall   qualifier held  I (nA)
                                      at 75 V/s    at 75 V/s    (ZC_P, V)       each
=========== ============ ============ ============ ============ =============== ========
tt          +1.80        -15.16       8.8 us       14.5 us      1.80 (VDD)      95
ss_cold     +1.69        -12.95       8.1 us       19.0 us      1.62 (VDD)      97
ff_hot      +1.67        -17.98       2.0 us       17.0 us      1.98 (VDD)      98
=========== ============ ============ ============ ============ =============== ========

Plan: +2 / -15 mV, delay <= 20 us, <= 150 nA each. Untrimmed offset with mismatch: not run.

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

``signoff sim CONFIG oneshot --corner C --samples N`` (mismatch samples 1-N); "now" is the
cell with the mended reset path (reset latch, RESET_B held until RUN falls, wire loads on
the control nets) and TRIG 50 ns high:

============================= ============= ============= ================= ===============
run                           w0_us         w63_us        step_min_ns       pulses missing
                                                                            or repeated
============================= ============= ============= ================= ===============
now, tt, nominal (no          0.737         5.103         4.49              none
mismatch, benches/extra.toml)
now, tt, samples 1-2          0.683, 0.666  5.106, 5.052  4.86, -209 (*)    none
now, ss_cold, samples 1-2     1.040, 1.014  7.584, 7.726  9.59, 9.30        none
now, ff_hot, samples 1-2      (none)        (none)        (none)            both: FLIP fell
                                                                            with TRIG
ff_hot sample 1, chgtol       0.502         3.403         0.68              none
1e-16, trtol 1 (an earlier
form of the reset path; 4.9
CPU minutes a run)
before, tt, trtol 1           0.641-0.694   4.845-5.051   5.94-8.51         none (3 runs)
before, tt, trtol 1, reltol   0.681-0.721   4.854-5.087   8.68-9.23         none (3 runs)
2e-4, chgtol 1e-16
before, CI run, tt            0.647-0.748   4.91-5.21     -6.7 to 4.9       3 of 30 runs
before, CI run, ss_cold       0.944-1.033   7.01-7.84     7.4-10.1          14 of 29 runs
before, ff_hot, trtol 1       (none)        (none)        (none)            all: FLIP rose
                                                                            again by itself
============================= ============= ============= ================= ===============

Rows: w0_us <= 1.2, w63_us >= 3.0, step_min_ns >= 0 (30 samples a corner). A ff_hot sample
rerun with a 0.1 ns step limit gives one clean pulse a slot, so the ff_hot failures are the
simulator's steps, not the circuit (doc/notes/oneshot-lost-pulses.rst). (*) the ramp's
0.25 V crossing came 127 ns after TRIG at code 22 and 72 ns at code 23: the crossing falls
inside the charge step that the group switches put on RAMP, so the step figure measures
that transient (the same note; an earlier cell version gave -2.83 ns for this sample).

Flip switches and residue comparator (``make flip``: ``signoff sim benches/extra.toml flip``)
---------------------------------------------------------------------------------------------

Single flips from VBF = +3.0 V at five fixed widths, tt (the flip bench as built):

=========== =========== ================== ===== ================
width (us)  flip ratio  current at opening RES   LX settles in
=========== =========== ================== ===== ================
1.95        0.806       +11.2 mA           1     0.26 us
2.05        0.830       +5.9 mA            1     0.20 us
2.15        0.836       +0.55 mA           1     0.08 us
2.25        0.818       -4.7 mA            0     0.17 us
2.35        0.770       -9.8 mA            0     0.26 us
=========== =========== ================== ===== ================

RES changes sign between 2.15 and 2.25 us, as the search needs. Energy from VHIGH 0.19 nJ a
flip (plan <= 0.5 nJ); the switches open 18 ns after the strobe (plan >= 10 ns);
R(M1)+R(M2) = 3.02 ohm plus 0.4 ohm of estimated wiring at 40.7 mA, tt. Largest ``|Vgs|``,
``|Vgd|``, ``|Vgb|``, ``|Vds|`` of the block's devices 5.00 V. ff_hot (an earlier version of the cell,
before the S clamp): flip ratio 0.749-0.815, opening 11.6 ns after the strobe, 3.19 ohm,
largest gate voltage 5.499 V. ss_cold: only two widths ran (0.819, 0.846) on an earlier
version. Not run: R(M1)+R(M2) at ss, 70 C, VHIGH 4.5 V; the residue comparator's offset
with mismatch.

Sweep (``make sweep``)
----------------------

Not run end to end: a single flip takes 35 s (code 32) to 5 minutes (code 0) of CPU, so the
128 runs take hours. From a copy of the deck at code 32 only, tt: the clamps carry 0.977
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

- ``signoff sim signoff/kimflip.toml harvest`` (all three corners, the committed cells, a
  45-minute limit): no corner finished; no figure.
- The same bench at tt with the one-shot of the day before its last change, stopped and
  resumed at every simulated ms to print progress: finished in 12 CPU minutes (about 22
  CPU seconds a simulated ms after the first ms), no flip at any saved time point, the code
  moving anyway (100, 110, 010, 111), CAL_DONE low, VBF held at 0 V after FLIP_EN fell,
  v_gate_max = v_drain_max = 5.28 V.
- The same bench at tt with the committed cells of the day before: not finished after 75
  CPU minutes (stopped).
- With chgtol 1e-16 and trtol 1 (the tolerance that resolves the logic in the one-shot
  bench): not at 1 ms after 17 CPU minutes (stopped). The circuit's own answer to the harvest
  is therefore still unknown.

An earlier clean-clone CI run at a 5 us step limit (``signoff run``, before the bench's
printing was mended):

=========== ============ ============== ======= ============= ============ =============
corner      p_flip_uw    p_noflip_uw    gain    DELAY at 20ms  CAL_DONE     v_gate_max
=========== ============ ============== ======= ============= ============ =============
tt          39.7         39.7           1.00    63            low          5.12 V
ff_hot      -0.0015      -0.0015        1.00    40            low          5.95 V
=========== ============ ============== ======= ============= ============ =============

doc/notes/harvest-no-calibration.rst keeps the open failure.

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
