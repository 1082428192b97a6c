kimflip benches
===============

Every bench is a plain ngspice deck under ``benches/`` that opens with a bare title line.
``signoff`` supplies the kit's models, the corner (process, VDD, VHIGH, temperature), the
mismatch seed and the cells of ``signoff/kimflip.toml``; a bench prints its figures as
``name = number``. The benches of a row run in CI from ``signoff/kimflip.toml``; the others
from ``benches/extra.toml`` (``make zcd``, ``make flip``, ...), with their results in
``doc/runs.rst``. One bench at one corner: ``signoff sim signoff/kimflip.toml BENCH --corner
tt``. Every bench prints its time points.

Shared pieces:

- ``benches/fixture.inc``: the whole macro with the specification's harvester (60 uA,
  200 Hz, CP 10 nF, RP 1 Mohm), inductor (47 uH, 3.4 ohm, 1 pF at LX), sink (3.0 V behind
  10 ohm, 100 nF), supplies through 10 ohm with 100 nF, a 4 kHz clock, reset and flip enable;
  kf_ctrl co-simulated (harvest, phase, order).
- ``benches/flippath.inc``: the flip path of the single-flip benches (sweep, sweepoff,
  tswap, codeloss): kf_bridge with FWD low, kf_flipsw, kf_residue, kf_oneshot with its bias from
  kf_ref, the glue's FLIP_G gate, the inductor, CP charged before each flip, VRECT held at
  3.0 V. Each transient is one flip; the control section sets the direction (VPRE), the code
  (VC0-VC5, through ``benches/flipcode.inc``), CAL_DONE (VCD) and the residue comparator's
  forced offset (VROF) with ``alter``, so the circuit is read once a run.
- ``benches/ctrl_rule.inc``: kf_ctrl's search rule (rtl/kf_ctrl.sv) as control lines, one
  decision a flip, for sweep, sweepoff, cal and tswap.
- ``benches/climb.inc``: from a code, in one direction, the climb to the code whose two
  neighbours both give a lower flip ratio (CAL_DONE high), for sweepoff and codeloss.
- ``top/kf_glue.spice``: the glue (FWD, TRIG, FLIP_G), shared by the macro and the arming
  and zcdoff benches.
- ``benches/cosim/``: the co-simulated kf_ctrl and the stand-in parts of the event benches.

The search rule, as every search bench runs it: DELAY starts at 100000 with CAL_DONE low;
each flip decides the bit under test, MSB first: early (the switch current still in the
flip's direction at FLIP's fall; early = RES xor dir, dir = 0 for a flip from VBF > 0,
state A) keeps the bit, late clears it, and the next lower bit is set; six decisions
freeze the code. The flips alternate in direction, as successive crossings do.

sweep (CI; rows search_flips, search_loss, rating_gate_sweep, rating_drain_sweep)
----------------------------------------------------------------------------------

Single flips of the flip path (``benches/flippath.inc``). Each run starts from the operating
point with CP at VBF = +3.0 V (direction p, as from state A) or -3.0 V (direction n, state
B), set by VPRE through a 10 ohm bench switch that opens 0.1 us into the run; no inductor or
piezo current. TRIG rises 0.2 us into the run; the run lasts until at least 1.0 us after
FLIP falls. Gear, step limit tmx (200 ns); the step control sets the steps (about 400 time
points a flip). Part 1: the 64 codes with CAL_DONE high, both directions, with the device
ratings of every run. Part 2: the search with kf_ctrl's rule, CAL_DONE low, twice: from +3 V
first (state A first) and from -3 V first (state B first), as the harvester's phase at reset
sets which comes first; the frozen code's flip ratios are part 1's at that code (the same
flip), and the rows judge the worse of the two searches. 140 flips a run.

==================================== ====== ===========================================================
figure                               unit   what it is
==================================== ====== ===========================================================
ratio_p_cC, ratio_n_cC                      \|VBF 1 us after FLIP falls\| / \|VBF before the flip\|, code C
res_p_cC, res_n_cC                          RES after the strobe (1: V(LX) > V(VHAR_N) at FLIP's fall)
cm_v_p_cC, cm_v_n_cC                 V      the residue comparator's input common mode at the strobe,
                                            (V(LX) + V(VHAR_N))/2 at FLIP's fall, the switches conducting
cm_min_p_v, cm_max_p_v, ...          V      its least and largest over the 64 codes, direction p, n
cm_min_v, cm_max_v                   V      the same over both directions
w_ns_cC                              ns     FLIP's width (VDD/2 to VDD/2), direction p
best_ratio_p, best_code_p, ...              the best flip ratio and its code, each direction
best_ratio                                  the better of the two
flips_a, flips_b                     flips  flips from the start of the search to the frozen code, from
                                            state A first (a) and from state B first (b)
code_a, code_b                              the frozen code of each search
ratio_frozen_{p,n}_{a,b}                    the frozen code's flip ratios, CAL_DONE high
loss_a, loss_b                              the larger of best_ratio_p - ratio_frozen_p and
                                            best_ratio_n - ratio_frozen_n, each search
flips, loss                          flips  the larger of the two searches' (rows search_flips,
                                            search_loss)
t_open_ns_p, t_open_ns_n             ns     FLIP's fall to the switches' opening (G - S through 1 V)
                                            at the best code
step_ns                              ns     the width step from the best code to the next
bias_codes_p, bias_codes_n           codes  t_open_ns / step_ns
clamp_share_D_cC                            at codes 0 and 32: the share of the inductor's charge in
                                            the 1 us after the opening that passes neither the switch
                                            path nor the snubber (the clamps' share)
ivhigh_peak_ma_D_cC                  mA     largest current into VHIGH after the opening (codes 0, 32)
vmin_vhar_p_D_cC, ...                V      lowest VHAR_P, VHAR_N, LX of the run (codes 0, 32)
lx_settle_us_D_cC                    us     opening to LX within 0.1 V of VHAR_P for good
v_gate_max, v_drain_max              V      largest \|Vgs\|, \|Vgd\|, \|Vgb\| and \|Vds\| of any
                                            g5v0d10v5 device over all flips (scripts/ratings.py from
                                            the ``rating:`` lines of build/ratings/sweep_meas.inc)
pts_max, pts_mean, pts_total                time points of a flip: the most, the mean, the sum
n_flips_run                                 flips simulated in the run
==================================== ====== ===========================================================

Deck parameter: tmx, the step limit.

sweepoff (CI; project rows search_loss_offp, search_loss_offn)
--------------------------------------------------------------

The flip path of the sweep. The search with the residue comparator's offset forced by VROF,
in series with its LX input (RES = 1 once V(LX) - V(VHAR_N) exceeds VROF), at +3 sigma and
then at -3 sigma: roff_p on the flips from +3 V (strobe common mode about 2.6 V) and roff_n
on those from -3 V (about 0 V), with one sign in a search, as a mismatch sample's two
offsets share their sign. Then, with CAL_DONE high and VROF at 0, the best code in each
direction about each frozen code: from the frozen code the climb moves to the better
neighbour until neither neighbour is better. The flip ratio has a single peak over the
codes in each direction, so the climb ends on the best code of an exhaustive sweep
(doc/notes/sweep-split.rst). 22 flips a run at tt.

==================================== ====== ===========================================================
figure                               unit   what it is
==================================== ====== ===========================================================
code_offp, code_offn                        the code frozen with the offset at +3 and -3 sigma
loss_offp, loss_offn                        the larger, over the two directions, of the best flip ratio
                                            less that code's flip ratio
best_ratio_p, best_code_p, ...              the best flip ratio found and its code, each direction
n_codes_p, n_codes_n                        codes simulated in each direction
pts_max, pts_mean, pts_total                time points of a flip
n_flips_run                                 flips simulated in the run
==================================== ====== ===========================================================

Deck parameters: roff_p, roff_n (the residue comparator's offset forced on the flips from +3
V and from -3 V: both 4.3 mV, its largest 3 sigma over -0.7 to 3.0 V in at any corner, 4.24
mV at 1.2 V in at ff_hot, from the resoff bench with 30 samples), tmx.

cal (CI; row flip_ratio)
------------------------

Seven single flips of the real flip path through ``top/kimflip.spice`` (bridge,
zero-crossing comparators, glue, one-shot, flip switches, residue comparator, reference)
with the specification's harvester, inductor, sink and supplies as in
``benches/fixture.inc``. kf_ctrl is a stand-in whose outputs come from bench sources through
sky130_fd_sc_hd__buf_1 (DELAY = code, CAL_DONE = cald, ARMED high, KILL low) and whose inputs
each carry one sky130_fd_sc_hd__inv_1 and 5 fF (``benches/cosim/kf_ctrl_standin.inc``); the
search is kf_ctrl's rule in the deck. Each flip is one transient that starts tlead (30 us)
before the piezo current's zero crossing, in state A (VHAR_P at VRECT, VHAR_N at VSS, ZC_N
low) or state B (the mirror image): the zero-crossing comparator sees the specification's
60 uA at 200 Hz and fires TRIG through the glue. The seventh flip, in state A, has the frozen
code with CAL_DONE high. Gear, step limit tmax (5 us). One mismatch sample a run.

==================================== ====== ===========================================================
figure                               unit   what it is
==================================== ====== ===========================================================
ratio                                       the seventh flip's \|VBF 1 us after FLIP falls\| / \|VBF at
                                            FLIP's rise\|, the frozen code with CAL_DONE high
code                                        the frozen code
w_frozen_us                          us     its FLIP width
ratio_1 ... ratio_6                         the search's flips
t_trig_us                            us     the seventh flip's TRIG after the current's zero crossing
i_open_ua_c32, i_open_ua_frozen      uA     the inductor's current at the switches' opening (G - S
                                            through 1 V), positive in the flip's direction: the first
                                            flip (code 32, CAL_DONE low) and the seventh (frozen code)
terr_ns_c32, terr_ns_frozen          ns     the flip's timing error: from the opening to the current's
                                            zero, from that current and its slope in the 20 ns before
                                            the opening on the ring's sine, 1/sqrt(47 uH*10 nF)
                                            (positive: early)
terr_codes_c32, terr_codes_frozen    codes  the same in codes: the code whose width by kf_oneshot's
                                            law (W proportional to 1/(76 - D), 76.5 - D with CAL_DONE
                                            low) is the flip's width plus that error, less its code
pts_max, pts_total                          time points of a flip: the most, the sum
==================================== ====== ===========================================================

tswap (CI; rows tswap_0to70, tswap_70to0)
-----------------------------------------

The flip path of the sweep. The search at one end of the temperature range, then the frozen
code's flips (CAL_DONE high, both directions) at that temperature and at the other end. The
temperature is set by ``option temp`` before the flips it applies to; kf_rxhigh's
temperature law reads ``temper`` at run time, so the one-shot's resistor, the kit devices
and the reference all follow it. 20 flips a run.

==================================== ====== ===========================================================
figure                               unit   what it is
==================================== ====== ===========================================================
code_0, code_70                             the code frozen by the search at 0 and at 70 C
ratio_AtoB                                  the smaller of the two directions' flip ratios at B C with
                                            the code frozen at A C (ratio_0to70 and ratio_70to0 are
                                            the rows; ratio_0to0 and ratio_70to70 the same code at its
                                            own temperature)
w_ns_AatB                            ns     FLIP's width of the code frozen at A, at B C (direction p)
pts_max, pts_mean                           time points of a flip
n_flips_run                                 flips simulated in the run
==================================== ====== ===========================================================

It also prints, as words, the share that kf_rxhigh's restored temperature term adds to the
one-shot's xhigh_po voltage at each temperature (the check that ``temper`` follows
``option temp``).

arming (CI; row arming_halves)
------------------------------

kf_bridge, kf_zcd, the glue (``top/kf_glue.spice``, TRIG loaded by a
sky130_fd_sc_hd__nand2_1 for the one-shot's input), kf_ref for the bias currents (IBOS into
a unit of the one-shot's input diode) and kf_ctrl co-simulated with the 4 kHz clock (RST_N
released at 20 us). No flip path: FLIP and RES are held low through 1 kohm. The
specification's harvester; VRECT held at 3.0 V behind 10 ohm with 100 nF. The run starts as
a flip has just ended: half = 1, VBF = +2.6 V with the piezo current's zero crossing 5 us
before, so VHAR_P reaches VRECT and VHAR_N's low side conducts forward (state A) until the
next crossing at 2.495 ms; half = -1 is the mirror image. Both comparators start in their
reverse state. The run ends 250 us after the next crossing. VOZP and VOZN, in series with
each comparator's input, both zoff: a comparator sees V(VHAR_x) - zoff, so a negative zoff
moves its falling threshold further below zero and a positive one its rising threshold
above zero.

==================================== ====== ===========================================================
figure                               unit   what it is
==================================== ====== ===========================================================
fwd_seen                                    1: FWD rose during the half period
armed                                       1: ARMED high at the next crossing
unarmed_halves                              1 - armed (the row)
trig                                        1: TRIG rose within 250 us after the crossing
t_trig_us                            us     TRIG's first high point from 250 us before the crossing,
                                            against the crossing (-1: none)
fwd_drop_mv, fwd_drop_max_mv         mV     the forward low side's drop at the piezo current's peak,
                                            and its largest
t_fwd_us, t_armed_us                 us     FWD's and ARMED's first rise
time_points, tmax_us                        accepted time points; the step limit
==================================== ====== ===========================================================

Deck parameters: half (1, -1), zoff (V), clk_at (the clock's first rising edge), tmax.

zcdoff (CI; project rows zcd_offset_p, zcd_offset_n)
----------------------------------------------------

kf_zcd with its bias from kf_ref (IBOS into a unit of the one-shot's input diode), loaded by
the glue with ARMED and FLIP_EN high, FLIP and KILL low, supplies through 10 ohm. Each
terminal through 1 kohm (the bridge's low side): VHAR_P ramps from -45 mV to +30 mV and back
at 15 V/s with VHAR_N at 3.0 V (the other low side conducting), then the mirror image.
Each threshold is the terminal's voltage where its comparator output crosses VDD/2; the
offset is the middle of the hysteresis window. One mismatch sample a run; the rows take the
sigma of 30 samples, at most a third of the 10 mV that the arming bench forces (signoff's
3sigma statistic judges the mean plus and minus 3 sigma, and the window's middle sits at
about -7 mV by design).

==================================== ====== ===========================================================
figure                               unit   what it is
==================================== ====== ===========================================================
vth_rise_p_mv, vth_fall_p_mv         mV     ZC_P's rising and falling thresholds (VHAR_P)
vth_rise_n_mv, vth_fall_n_mv         mV     ZC_N's (VHAR_N)
off_p_mv, off_n_mv                   mV     the middle of each window: (rise + fall)/2
hyst_p_mv, hyst_n_mv                 mV     each window's width
time_points, tmax_us                        accepted time points; the step limit
==================================== ====== ===========================================================

Deck parameter tmax: the step limit (20 us, 0.3 mV of ramp a step; at tt, nominal, 2 us read
the rising thresholds 0.15 mV higher and the falling ones the same, in ten times the points).

harvest (CI; rows harvest, harvest_typical, harvest_gain, supply_power, rating_gate, rating_drain)
--------------------------------------------------------------------------------------------------

A command bench (``scripts/harvest_run.py``): it runs ``benches/harvest.sp``, the device
ratings of that run (``scripts/ratings.py``), then ``benches/codeloss.sp`` with the code that
the run's search froze, each with the corner's header and the blocks' netlist; the project
rows harvest_frozen_ratio, harvest_cal_flips and harvest_code_loss read it too.

The whole macro calibrating, harvesting, then with flipping disabled (``benches/fixture.inc``;
every analog block, the glue and every kit cell inside a block on transistors; kf_ctrl
co-simulated). Supplies ramp in 10 us, RST_N rises at 50 us; the reference starts and READY
rises; kf_ctrl leaves reset once POR_N has risen too (1.0 to 2.1 ms after the ramp over the
corners), so the search's first flip is at the crossing at 2.5 ms or, where POR_N is later,
at 5 ms; each half period of the 200 Hz tone gives one flip, six calibrate the code, which
is frozen at about 15.6 or 18.1 ms. Measured with flipping: 20.1 to 22.6 ms, the half period
after a flip with the frozen code (20 ms), with the next one (22.5 ms); a run whose CAL_DONE
rose after 20 ms prints no figure with flipping. FLIP_EN falls at 22.7 ms; measured without
flipping: 25.1 to 27.6 ms. The bridge and the flip path are symmetric and the bridge clamps
VBF every half period, so a half period is the steady state. The logic prints each code it
takes and a progress line every simulated millisecond.

==================================== ====== ===========================================================
figure                               unit   what it is
==================================== ====== ===========================================================
p_flip_uw, p_noflip_uw               uW     power into the 3.0 V sink with and without flipping
gain                                        p_flip_uw / p_noflip_uw
p_supply_uw                          uW     VHIGH and VDD after the freeze, with kf_ctrl's own power
                                            from the Liberty (build/rtl/kf_ctrl_power.inc)
code, cal_flips                             the frozen DELAY; FLIP pulses from READY's rise to CAL_DONE's
ratio_frozen                                \|VBF\| after over \|VBF\| before the first flip after CAL_DONE
t_ready_us                           us     READY's rise
time_points, pts_startup, pts_flip          accepted time points: the run, its first 15 us, around
                                            the first flip after the freeze
v_gate_max, v_drain_max              V      the device ratings (scripts/ratings.py)
flip_best_code_p, flip_best_code_n          codeloss: the flip path's best code in each direction, climbed
                                            to from the frozen code (``benches/climb.inc``)
flip_best_ratio_p, flip_best_ratio_n        its flip ratio (single flips from +-3 V, CAL_DONE high)
flip_ratio_frozen_p, ..._n                  the frozen code's flip ratio there
code_loss                                   the larger, over the two directions, of the best flip ratio
                                            less the frozen code's: the whole macro's search against
                                            the sweep's best code
climb_flips, climb_pts_max, ...             the climb's flips and their time points
==================================== ====== ===========================================================

Deck parameter tmax: the step limit (2 us; ``--at tmax=0.2u`` for the check at a ten times
smaller one). codeloss takes the frozen code as the parameter cfz; it climbs as sweepoff does,
6 flips when the frozen code is the best in both directions, about 2 more for each code
between them.

ref (CI; rows ref_startup, ref_loop_gain, por_*)
------------------------------------------------

kf_ref: start-up, POR_N in either supply order, and the loop gain. Start-up: VHIGH and VDD
ramp from 0 in 100 us through 10 ohm; IBZ and IBOS are each taken by a diode-connected PMOS
to VDD; READY and POR_N each drive one logic inverter. Times run from the moment both
supplies reach their minimum (VHIGH 4.5 V, VDD 1.62 V, less 0.5%). Supply order: two more
copies with the same loads. VHIGH first: VDD stays at 0 until 300 us, then ramps in 400 us;
at 3.0 ms it falls in 400 us to 0.5 V, stays 50 us, and returns in 100 us. VDD first: VHIGH
stays at 0 until 300 us, then ramps in 100 us. Loop gain: two more copies on steady supplies;
a 1 F capacitor from the gate line G to an ac source forces v(G); copy A carries (Y1 - A)v,
copy B, with PG also held at ac ground, Y1 v; T = 1 - iA/iB at 1 Hz. The break capacitors
are 1 F in the ac analysis and 1 pF in the transient (doc/notes/ref-bench-break-capacitors.rst).

==================================== ====== ===========================================================
figure                               unit   what it is
==================================== ====== ===========================================================
t_start_us                           us     to IBOS within 5% of its final value for good (9999: never)
t_ready_us                           us     READY's last rise (negative: before the supplies' minimum)
t_por_us                             us     POR_N's last rise
t_por_vh_us, t_por_dip_us            us     VHIGH first: POR_N's rise after VDD's minimum; after the
                                            dip (negative if POR_N did not fall)
t_por_vd_us                          us     VDD first: POR_N's rise after VHIGH's minimum
vdd_on_v, vdd_off_v                  V      VDD where the detector declares VDD valid (rising) and
                                            invalid (falling)
p_total_uw                           uW     VHIGH and VDD power at the end, bias currents included
i_ibz_na, i_ibos_na                  nA     the two bias currents at the end
loop_gain                                   \|T\| at 1 Hz
time_points                                 accepted time points of the transient
==================================== ====== ===========================================================

oneshot (CI; rows pulse_min, pulse_max, pulse_monotonic, oneshot_points)
------------------------------------------------------------------------

kf_oneshot with kf_ref (its IBOS bias; IBZ into a PMOS diode as kf_zcd's), VHIGH and VDD
from the corner through 10 ohm with 100 nF; the 64 codes in one transient, one code a slot
of 9.5 us: D5..D0 a binary count from bench sources through 1 kohm with 10 ns edges, TRIG
1 us into each slot (a repeated PWL through 1 kohm, 10 ns edges, 50 ns high). CAL_DONE from
a source through 1 kohm, high (frozen) unless the deck parameter frozen is 0. FLIP loaded by
the residue comparator's strobe inputs (an sky130_fd_sc_hd__buf_1 input and an and2b_1 A_N
input) and 20 fF. The run starts from the operating point with the reference running
(.nodeset); trtol 1, step limit tmax (100 ns). Each width is read from FLIP at VDD/2.

======================== ==== ============================================================
figure                   unit what it is
======================== ==== ============================================================
w0_us, w32_us, w63_us    us   FLIP's width at codes 0, 32 and 63
step_min_ns              ns   smallest increase of the width from one code to the next
step_max_ns              ns   largest such increase
bad_pulses                    pulses missing or out of their slot (any voids the widths)
p_avg_uw                 uW   kf_oneshot's supply power at 400 pulses a second, code 63
time_points                   accepted time points of the run
pts_pulse                     time points a pulse (the run's over its 64 pulses)
tmax_ns                  ns   the step limit
======================== ==== ============================================================

Deck parameters: tmax (``--at tmax=100n,10n`` compares the widths at the bench's limit with
those at one ten times smaller); frozen (``--at frozen=0,1``: the widths while searching and
once frozen, from which the half unit's worth in codes follows).

resoff (CI; rows residue_offset_cmneg, _cm0, _cm12, _cm25, _cm30)
------------------------------------------------------------------

kf_residue alone, one mismatch sample a run: VHAR_N at vcm and LX at vcm + vd, each from a
source through 1 ohm; STROBE a 1 us pulse, as a flip's, from a source through 100 ohm with
1 ns edges; VHIGH and VDD through 10 ohm; RES loaded by the logic's input buffer and read
60 ns after STROBE falls. A binary search over vd (8 decisions, +-25 mV, 0.2 mV at the end)
finds the input at which RES changes: the offset (RES = 1 once V(LX) - V(VHAR_N) exceeds
it); a comparator that takes no decision ends at the search's limit. Step limit 50 ns, Gear.

============ ==== ============================================================
figure       unit what it is
============ ==== ============================================================
off_cmneg_mv mV   the offset at -0.7 V of common mode
off_cm0_mv   mV   at 0 V
off_cm12_mv  mV   at 1.2 V
off_cm25_mv  mV   at 2.5 V
off_cm30_mv  mV   at 3.0 V
pts_max           time points of the longest transient
============ ==== ============================================================

resrange (CI; row residue_range)
--------------------------------

kf_residue's decision over the input common mode at the strobe, nominal: at each of 12
common modes from -0.7 to 3.0 V, three strobes in one transient with V(LX) - V(VHAR_N) =
+5, -5 and +5 mV must read RES = 1, 0, 1; RES starts at 0, so each decision must change it
and a decision not taken counts as wrong. Sources and loads as in resoff; step limit 20 ns,
Gear.

============ ==== ============================================================
figure       unit what it is
============ ==== ============================================================
n_wrong           wrong or missing decisions
t_dec_max_ns ns   longest time from STROBE's fall through VDD/2 until the latch's outputs O1 and O2 are VDD/2 apart
pts_max           time points of the longest transient
============ ==== ============================================================

resopen (CI at ff_hot; row residue_open_margin)
-----------------------------------------------

kf_residue's decision against the flip switches' opening, in the flip path of the flip
bench: kf_flipsw, kf_bridge and kf_residue with the harvester's 10 nF and the 47 uH, 3.4 ohm
inductor off core, one flip from .ic in each direction (VBF = +3 V: the strobe's common
mode near 2.5 V; -3 V: near 0 V), width 2.15 us, FLIP and FLIP_G from one bench pulse with
10 ns edges through 100 ohm each; trapezoidal, as the flip bench; step limit tmax. Times
from STROBE's fall through VDD/2.

================= ==== ============================================================
figure            unit what it is
================= ==== ============================================================
t_dec_ns_p, _n    ns   until the comparator's outputs are VDD/2 apart
t_open_ns_p, _n   ns   until the switches' gate-source voltage falls through 1 V
res_p, res_n           RES after the flip
isw_open_ma_p, _n mA   switch current at the opening, + from LX to VHAR_N
open_margin_ns    ns   the smaller t_open - t_dec
pts_max                time points of the longest transient
================= ==== ============================================================

zcd (outside CI, ``make zcd``)
------------------------------

kf_zcd's thresholds, delay at the crossing slope, the other-terminal qualifier and overload.
Seven instances, the first three on one supply, the others on a second; their bias comes
from one kf_ref on supplies of its own (IBOS into a unit of the one-shot's input diode),
its IBZ copied to each comparator by a bench mirror (a PMOS diode as kf_zcd's own, W/L 2/8,
one PMOS copy into an NMOS diode, and one NMOS copy, W/L 2/8, a comparator).
XZ1: VHAR_P ramps at 7.5 V/s (static thresholds, under 1 mV of delay error) with VHAR_N at
3.0 V. XZ2: VHAR_N ramps at 75 V/s (60 uA at 200 Hz through the bridge's 1 kohm low side)
with VHAR_P at 3.0 V: the threshold difference to XZ1 is the delay. XZ3: as XZ1 with VHAR_N
at 0.5 V (both low sides off): ZC_P must stay high. XZ4: as XZ3 with VHAR_N at 1.0 V. XZ5:
VHAR_P at -40 mV, VHAR_N ramps 0 to 3 V over 20 ms. XZ6: VHAR_P at -40 mV, VHAR_N steps from
0 to 3 V at 1 ms. XZ7: a flip that opens early (VHAR_P to -1.2 V in 1 us, held at -0.7 V in
its clamp for 2 us, then +0.2 mV): ZC_P must stay high. Ramps through 1 kohm; each pair of
outputs loaded by the glue's nand2.

==================================== ====== ===========================================================
figure                               unit   what it is
==================================== ====== ===========================================================
vth_rise_mv, vth_fall_mv             mV     XZ1's static thresholds
delay_rise_us, delay_fall_us         us     the delay at 75 V/s (XZ2 against XZ1)
zc_held_min_v                        V      XZ3's lowest ZC_P (must stay high)
i_na                                 nA     one kf_zcd's supply current (its kf_ref's not included)
zc_held_1v_min_v                     V      XZ4's lowest ZC_P
qual_trip_v                          V      XZ5: the other terminal's level at which ZC_P falls
qual_release_us                      us     XZ6: from the step to ZC_P's fall
overload_zc_min_v                    V      XZ7's lowest ZC_P after the clamp
time_points, tmax_us                        accepted time points; the step limit (0.5 us)
==================================== ====== ===========================================================

flip (outside CI, ``make flip``)
--------------------------------

Single flips of kf_flipsw with kf_residue and kf_bridge, from .ic: CP = 10 nF at VBF = +3.0 V,
no inductor or piezo current; the inductor from VHAR_P to LX; kf_bridge with FWD low. One
transient a pulse width, around the half ring period pi*sqrt(L*CP) = 2.15 us.

==================================== ====== ===========================================================
figure                               unit   what it is
==================================== ====== ===========================================================
ratio_W                                     \|VBF after\| / \|VBF before\|, W the width in ns
isw_open_ma_W                        mA     switch current at the opening (+ from LX to VHAR_N)
res_W                                       RES after the strobe
e_vhigh_nj_W                         nJ     energy from VHIGH over the flip
t_open_ns_W                          ns     strobe to opening
lx_settle_us_W                       us     opening to LX within 0.1 V of VHAR_P for good
ron_ohm                              ohm    R(M1) + R(M2) + wiring at the ring's peak current
ipk_ma                               mA     the ring's peak current
vgs_max, vgd_max, vgb_max, vds_max   V      the largest device voltages over all runs
==================================== ====== ===========================================================

weak (outside CI, ``make weak``)
--------------------------------

A weak harvester with flipping off: VP = 2.4 V (IP = 30.16 uA at 200 Hz), below VRECT; the
bridge must never conduct and S_OUT must stay open through every zero crossing. CP starts
centred (VBF = -VP), so the run is in its steady state from the start; FLIP_EN low.
Figures: i_sink_avg_na (nA, the sink's mean current over 5 to 15 ms, positive into the sink),
i_sink_min_ua.

phase (outside CI, ``make phase``)
----------------------------------

The harvest bench's first 12.5 ms with the clock's first edge at clk_at; ``make phase`` steps
it over a clock period. Figures: flips_min, flips_max (FLIP pulses in the windows of
+-1.25 ms about the reversals at 2.5, 5, 7.5 and 10 ms; each must be 1), flips_total.

order (outside CI, ``make supply-order``)
-----------------------------------------

Start-up calibration with either supply first and RST_N high throughout: only READY and
POR_N hold kf_ctrl in reset. VDD's ramp starts at vd_at and VHIGH's at vh_at. Figures: code
and cal_done at 14.4 ms, cal_flips, t_por_us (POR_N's last rise, from the later supply's
minimum), flip_max_us (the longest FLIP pulse of the run).

startup (outside CI, event bench)
---------------------------------

The supply ramp of the whole macro with a stand-in for its logic (DELAY = 32, CAL_DONE low,
ARMED low, KILL low through kit buffers). VHIGH and VDD ramp from 0 in 10 us together.
Figures: vgs_sw_max (the flip switches' largest G - S; they must stay off), closed, off_end
(the floating driver ends off), vboot_end, bb_end, flip_seen, t_ready_us, ready_end,
time_points, pts_ramp (the first 15 us), tmax_us. Deck parameter tmax (``--at tmax=2u,0.2u``).

flipev (outside CI, event bench)
--------------------------------

The flip path from the zero crossing in the whole macro, with a stand-in for its logic;
ARMED is cleared by FLIP's rise through an XSPICE d_dff, as kf_ctrl clears it. The run
starts tlead before the piezo current's zero crossing in state A (dir = 1) or B (dir = -1).
Figures: ratio, width_us, res, zc_p, zc_n, fwd, vbf_before, vbf_after, t_flip_us, pts_flip,
pts_run, tmax_us, armed_after; after the flip: fwd_pulses, fwd_high_us, zc_p_low_us,
zc_n_low_us, q_back_nc, q_sink_nc, post_us, pts_post. Deck parameters: tmax, code, dir.

onset (outside CI, event bench)
-------------------------------

The conduction onset after a flip, the whole macro without its logic (DELAY = 32, CAL_DONE
high, ARMED low, KILL low through kit buffers), from .ic just after a flip, tfl after the
piezo current's zero crossing. Figures: t_vrect_us, t_zc_us, t_fwd_us, i_sink_ua, i_fwd_ua,
v_top_mv, zc_p_end, zc_n_end, fwd_end, flip_g_max_v, time_points. Deck parameter tmax.
