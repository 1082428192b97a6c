kimflip design review
=====================

One review round of the plan came before any circuit work: three independent readings of
the specification and the plan (ordinary operation; limits, errors and mode changes;
budgets), by hand calculation from the kit's model cards, with no simulation. Each finding
below was folded into the plan before design; none eases a requirement. This table keeps,
for each finding, the failing case, its severity, the fix, and the test or run that covers
it. "CI" means ``make test`` on every landing (the project's tests and ``signoff run`` of
``signoff/kimflip.toml``); "make X" is a target outside CI (benches in
``benches/extra.toml``) whose result is recorded in ``doc/runs.rst``, with what has not run
yet.

.. list-table::
   :header-rows: 1
   :widths: 5 22 12 25 36

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R0
     - A plain gate-cross-coupled bridge never leaves its conducting state with flipping
       disabled: VRECT feeds the reverse half cycle back into CP; the no-flip bench
       harvests about -9 uW and the gain row has no meaning; during a flip the same
       devices short VRECT into the ring.
     - blocks row 2
     - Output switch S_OUT (PMOS, VTOP to VRECT, n-well on VRECT) in ``kf_bridge``,
       closed only while a low-side comparator sees forward current (FWD).
     - CI: harvest bench, second half with FLIP_EN low, ``harvest.p_noflip_uw`` printed
       and positive; ``harvest.gain`` (row harvest_gain). ``make zcd``: the thresholds
       that drive FWD.
   * - R1
     - tt, threshold +2 mV without hysteresis: after S_OUT opens, N2 holds VHAR_N at 0 V,
       the comparator falls back, S_OUT closes and VRECT feeds back (-9 uW); with
       flipping, chatter after each flip can arm a flip back.
     - breaks the bridge and the guard; blocks rows 1, 2
     - ``kf_zcd`` with hysteresis: rises above +2 mV, falls only below -15 mV (switched
       mirror ratio); S_OUT and arming follow the falling threshold; ``kf_ctrl`` arms
       only after two successive clock edges see FWD, and FLIP flushes the comparator
       history.
     - ``make zcd`` (``vth_rise_mv``, ``vth_fall_mv``, delays at 75 V/s, and
       ``zc_held_min_v``: the other-terminal qualifier of doc/notes/zcd-false-forward.rst);
       CI: harvest with FLIP_EN low. ``tests/test_ctrl.py`` (CI): arming needs two clock
       edges of forward current, and FLIP flushes the comparator history
       (doc/notes/ctrl-stale-arming.rst). ``make phase``: the clock phase stepped over 250 us, one FLIP per
       half period counted. ``make weak``: VP = 2.4 V with flipping off takes no net
       charge from VRECT.
   * - R2
     - One-shot 1.0-3.6 us nominal following R*C with a fixed compare level: W(0) = 1.38
       us at high R*C and cold, W(63) = 2.45 us at low R*C and hot; the reference
       current's own drift breaks a fixed level too.
     - blocks row 5
     - Compare level from a mirrored copy of I0 through a resistor (W = k*R*C);
       63*Iu = 4.2*I0, nominal 0.85 to 4.4 us; xhigh_po's temperature coefficient
       restored in ``kf_rxhigh``.
     - ``make oneshot`` (outside CI since its ff_hot runs need fine time steps,
       doc/notes/oneshot-lost-pulses.rst): rows pulse_min, pulse_max, pulse_monotonic, 30
       samples at every corner; ``tests/test_rxhigh_tc.py`` in CI (the restored
       coefficient at 0 and 70 C). ``make rc-extremes``: both-high cold and both-low hot.
   * - R3
     - ff_hot, first trial code 32 opens the switches with 28-42 mA in the inductor; only
       LX had clamps, so the current ran through M2's drain junction into the p-well and a
       parasitic NPN to VHIGH (45 nJ a flip), or through the bridge's substrate junctions.
     - damages a device, upsets VHIGH
     - 100 mA clamp diodes to VSS and to VRECT on LX, VHAR_P and VHAR_N in ``kf_flipsw``;
       M1-M2 off with G tied to S and S floating, never held at VSS.
     - ``make sweep`` (outside CI: hours a run), codes 0 and 32 in both directions: the
       clamps' share of the leftover current, VHIGH's peak current, the lowest VHAR/LX
       voltage. Only code 32 has run so far (doc/runs.rst).
   * - R4
     - VHIGH 5.5 V: the residue comparator's PMOS pair with its n-well on VHIGH sees
       ``|Vgb|`` up to 6.2 V with LX and VHAR_N at -0.8 V; an early opening pulls VTOP to
       -0.7 V while S_OUT's gate is at VHIGH (Vgs 6.2 V).
     - damages a device; fails rating_gate
     - Residue input pair in its own n-well tied to its common source; S_OUT's gate swings
       0/VRECT from a driver on VRECT.
     - CI: ``harvest.v_gate_max`` (row rating_gate) over every g5v0d10v5 device, with
       Vgs, Vgd and Vgb (``scripts/ratings.py``, tested in ``tests/test_ratings.py``);
       ``sweep.v_gate_max`` (row rating_gate_sweep) with ``make sweep``, outside CI.
   * - R5
     - VDD up and RST_N released, VHIGH 100 us later, the reference up to 500 us: a trigger
       in that window runs the one-shot on a fraction of its current, or FLIP never ends
       and the switches close below VHIGH's minimum; the wrong decision freezes a code of
       1.55 us or less (flip ratio about 0.6).
     - breaks start-up calibration; row 3
     - ``kf_ref`` gives READY (current above half its value and VHIGH above 4.3 V);
       ``kf_ctrl`` stays in reset until RST_N and READY; KILL ends a FLIP still high at
       its second clock edge, and a killed flip makes no decision.
     - ``make supply-order``: calibration with both supply orders and RST_N released
       early, at 0 and 70 C: frozen code equal to the clean sequence's, no FLIP longer
       than the guard. ``tests/test_ctrl.py``: reset with READY low, KILL on a stuck flip.
   * - R6
     - After every opening LX (about 3 pF) rings on 47 uH at 13 MHz with Q about 1,160 and a
       28 us decay: at least 15,000 extra time points a flip; the benches overrun CI's
       30-minute aim.
     - benches cannot run in the CI budget
     - RC snubber from LX to VSS in ``kf_flipsw`` (about 3.5 kohm and 15 pF MIM, Q <= 0.5);
       the sweep as 64 single-flip transients from .ic.
     - ``make sweep`` and ``make flip`` print LX's settling time after opening
       (``lx_settle_us``); the simulator settings of doc/notes/sim-options.rst keep the
       whole-macro benches running; CI's wall time is recorded with each landing.

Review of the first landing
---------------------------

The first landing built the six blocks, but no whole-macro run calibrated or harvested.
A review measured why, at tt, on the decks that ``signoff sim`` writes; these are its
findings, with what was done and the run that covers each. The event benches
(``startup``, ``flipev``, ``onset`` in ``benches/extra.toml``) each start just before their
event and take the step limit as a parameter; each was run once at its own limit and at
one ten times smaller (``doc/runs.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 22 12 25 36

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - F1
     - kf_ctrl as its 67 kit cells of transistors: the flip-flops take states that depend on
       the time step (their internal nodes hold charges under ngspice's tolerance), and 3 ms
       of the harvest deck ran past 30 CPU minutes. The same flaw made flips and decisions
       come and go with the step sequence.
     - blocks every whole-macro row
     - kf_ctrl co-simulated in every whole-macro bench: its gate-level netlist in Icarus
       inside ngspice (d_cosim), one kit buffer on every port bit from synthesis, and those
       buffers as transistors at its edge (inputs loaded by them through adc_bridge at
       VDD/2, outputs driven by them from dac_bridge). Its own supply power counted from the
       Liberty (doc/notes/ctrl-supply-count.rst). The transistor netlist converter retired.
     - CI: ``tests/test_cosim.py`` (the vectors' mapping by a known answer: code 52, 11 if
       swapped), ``tests/test_ctrl.py`` (the wrapper's ports and edge cells against the
       netlist), ``tests/test_ctrl_power.py``; the harvest bench at every corner prints its
       code sequence, ``cal_flips`` and ``ratio_frozen`` (project rows
       harvest_cal_flips, harvest_frozen_ratio).
   * - F2
     - In the co-simulated macro a flip cost 5,300 time points, with LX, VHAR_N, S, G, the
       clamps' body nodes and the residue comparator's nodes reversing at about every
       step; with a 1 us step limit or xmu 0.3 the switches did not close at all: the
       integrator, not the circuit, decided the flip switch's floating driver.
     - CPU; results depend on the integrator
     - Two causes. The driver's pulsed latch had no defined state (the operating point
       left it half set): it is now driven by a level, off with no command
       (doc/notes/flipsw-pulsed-latch.rst), and the residue comparator's outputs carry
       matched 50 fF so that it cannot decide within one step
       (doc/notes/residue-one-step-decision.rst). The ringing: ngspice lowers trtol to 1
       for XSPICE decks and the trapezoidal rule leaves stiff nodes alternating; the
       whole-macro benches integrate with Gear and keep trtol 7
       (doc/notes/whole-macro-integration.rst). The driver's command path is held off until
       VDD is valid and its N1 is held to BB at low supply, so the switches stay off through
       the supply ramp (G-S at most 0.045 V at three corners and both step limits,
       doc/notes/startup-floating-driver.rst); the snubber's resistor is high_po
       (doc/notes/flipsw-snubber-false-solution.rst). The residue comparator's decisions
       near zero current: its tail node is now held in reset
       (doc/notes/residue-common-mode-decision.rst). The flip-path bench integrates as the
       whole macro does (Gear, trtol 7). Open: G-S during the supply ramp at 2 us reads a
       positive overshoot that 0.2 us does not (doc/notes/startup-floating-driver.rst).
     - ``make flip`` (five widths, trapezoidal: RES 1,1,0,0,0 at three corners); the
       ``flipev`` and ``startup`` event benches at 2 and 0.2 us (``doc/runs.rst``); the
       harvest bench prints ``time_points``.
   * - F3
     - With the one-shot present a time point cost about nine times more (one flip: 18 CPU s
       against 1.3 s without it).
     - CPU of every bench with the one-shot
     - Found, not cut yet: a pulse's start shares the unit drains' charge onto RAMP and
       LEV and kicks the bias line, which settle while the ramp runs, so the width needs
       them integrated to about 0.03%; larger steps at looser tolerances misread widths by
       11-37 ns, and a point costs 4 ms at 50 ns steps and 9-12 ms at 1-2 us
       (doc/notes/oneshot-point-budget.rst). The units stay separate devices of one size.
       About 390 points a pulse and 100 CPU s a run.
     - CI: ``oneshot`` with 30 samples at each corner (rows pulse_min, pulse_max,
       pulse_monotonic) prints its points a pulse; row oneshot_points (<= 80) is listed in
       signoff/pending with its figure.
   * - F4
     - The one-shot's master-slave flip-flop lost or repeated pulses at ff_hot unless the
       step was 0.1 ns; in the macro its RUN rose with TRIG under 0.04 V at every time
       point.
     - one-shot rows unreliable; a flip without a trigger
     - Two set-reset latches of kit gates in place of the flip-flop, set only by a TRIG
       edge, cleared by the trip, their state nodes on MIM so that they cannot flip within
       one step, woken cleared (doc/notes/oneshot-state-latch.rst).
     - ``make oneshot`` at tt, ss_cold and ff_hot: every pulse clean, ff_hot's two
       mismatch samples too; the 64 widths at 50 ns and 5 ns step limits within 3.2 ns (tt)
       and 2.7 ns (ff_hot), against the 2 ns asked: listed as open. A power-up run at two
       step limits: no pulse.
   * - F5
     - The reference bench took 28 CPU minutes at ss_cold, 0 C.
     - CI time
     - The bench's own 1 F loop-break capacitors sat in the transient too, a conductance
       of about 1e7 S beside nA devices: Newton failed at most steps (22-26 iterations a
       point, a quarter of the steps rejected). They are 1 pF in the transient and set to
       1 F by ``alter`` before the ac analysis (doc/notes/ref-bench-break-capacitors.rst).
     - ``ref`` in CI at every corner, 0 and 70 C: about 3,300 time points and 12 CPU s a
       run (it prints its time points), the same start-up and loop-gain figures.
   * - F6
     - Every co-simulated 25 ms run stalled between 3.0 and 3.125 ms, where VHAR_N reaches
       VRECT after the first flip.
     - blocks every run past the first flip
     - Not the onset: the step held at a few ns from a clock edge on, with trtol 1 that
       XSPICE brings; the conduction onset itself is clean and the same at 2 and 0.2 us
       (doc/notes/onset-clock-edge-crawl.rst). With the integration settings of F2 the
       harvest at tt runs past every flip. Found on the way and fixed: after an early
       opening the zero-crossing comparator read a false forward current
       (doc/notes/zcd-overload-false-forward.rst). At ss_cold and ff_hot the harvest then
       still stalled: in a flip from state B and after early openings, behind the kit
       model's fixed 50 ohm body network of each one-device clamp (the clamps are now 20
       fingers, doc/notes/flipsw-clamp-body-resistance.rst), and at ff_hot after a clock
       edge, behind the quantised current of the kit's deep n-well diode cells (now
       junctions of the kit's parameters without their series resistance,
       doc/notes/flipsw-dnw-diode-noise.rst). Found by the runs that then finished and
       fixed: gate ratings over 5.5 V at ff_hot (the residue comparator's floating tail
       node, its level shifter's node, a cascode gate on VHIGH:
       doc/notes/residue-gate-ratings-ff.rst), and a zero-crossing reading during a flip
       from state B that the step limit decided (the comparators are now held during a
       flip, doc/notes/zcd-flip-common-mode.rst).
     - The ``onset`` event bench at 2 and 0.2 us, both directions; ``flipev`` in both
       directions at 2 and 0.2 us; the harvest bench at tt, ss_cold and ff_hot in CI, each
       run printing its time points (about 22,000).

Second reading of the plan (three cases)
----------------------------------------

A second reading of the plan and the specification, with no simulation, found three cases.
Each held for the plan and was checked by a run, as below.

.. list-table::
   :header-rows: 1
   :widths: 5 22 12 25 36

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - S1
     - The width is k*R*C with R of res_xhigh_po alone (-2.47e-3/K, restored by
       kf_rxhigh): R falls 16% from 0 to 70 C, so a code frozen at one temperature end is
       0.35 us off at the other and the flip ratio falls to about 0.64-0.72.
     - breaks row 3 after a temperature change
     - kf_oneshot's compare resistor is res_xhigh_po in parallel with res_high_po
       (+0.514e-3/K, which ngspice applies), 3.015 Mohm, flat within +-0.1% over 0-70 C at
       each resistor corner; a series pair failed first (its middle node found a false
       solution of the kit's xhigh_po body, doc/notes/oneshot-temperature.rst).
     - oneshot widths at codes 0, 32, 63 at 0, 27 and 70 C at each corner: within +-1.4%
       (doc/runs.rst); CI: the ``tswap`` bench and its rows tswap_0to70 and tswap_70to0
       (the search at one end, the frozen code's flip ratio at the other, tt).
   * - S2
     - "Early: keep, late: clear" ends on the largest code that reads early, up to a whole
       code early; with half a code of comparator offset the frozen code can be 1.5 codes
       off, 0.019 of flip ratio against the 0.01 of row 4.
     - breaks row 4 with the allowed offset
     - Half a unit of ramp current while CAL_DONE is low (kf_oneshot, three unit devices in
       series, on between pulses too so that it adds no charge at a pulse's start:
       doc/notes/oneshot-half-unit-charge.rst): 0.53-0.56 of a code at the codes the
       search ends on.
     - CI: ``sweep`` (search_loss, and the project rows search_loss_offp and
       search_loss_offn with the residue comparator's offset forced to its measured
       3-sigma limits); ``resoff`` (residue_offset_cm0, residue_offset_cm25). The offset
       is over its 5 mV budget and search_loss_offn misses at ss_cold and ff_hot: listed in
       signoff/pending.
   * - S3
     - At ff the low side's Ron is low enough that the peak forward current may not reach
       the zero-crossing comparator's falling threshold less its offset: no FWD, no ARMED,
       a flip only every second crossing (about 60 uW, gain 1.9). Harvest has no mismatch
       and the old cal tone drove 200 uA.
     - breaks rows 1 and 2 at ff with offset
     - Checked, not needed: the low side's drop at the peak current is 60.3 mV (ss_cold),
       62.4 (tt), 67.4 (ff_hot), far past the -25 mV worst case; kf_bridge and kf_zcd
       unchanged. The cal bench now uses the specification's 60 uA, 200 Hz harvester.
     - CI: the ``arming`` bench (bridge, zero-crossing comparators, glue, co-simulated
       kf_ctrl; each comparator's offset forced to -10 and +10 mV) at every corner; row
       arming_halves. kf_zcd's own offset with mismatch is not measured yet (the plan's
       10 mV is used).

Review of the changed plan (one reader)
---------------------------------------

The changed plan (co-simulated logic, the composite resistor, the latch and the centred
search, the single-flip cal bench, budgets by time points) was read once more for faults
between the parts, by hand, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 22 12 25 36

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - T1
     - The residue comparator samples at FLIP's fall and the switches open 10-25 ns later
       (0.1-0.2 code at ff); the half unit centres only the rounding. An optimum just
       before a code boundary then freezes 1.1 codes late (0.0113). A half unit drawn as a
       narrower device is not half.
     - row 4 at ff_hot with the offset at 3 sigma
     - The half unit from unit devices (S2). The strobe-to-opening delay is measured:
       16.6 ns (0.19 code) at tt, 22.1 ns (0.30 code) at ss_cold, 15.2 ns (0.14 code) at
       ff_hot; with the offset it exceeds the 0.5 code budget at ss_cold and ff_hot
       (search_loss_offn listed). Also found: under the trapezoidal rule the comparator's
       decision was the integrator's (doc/notes/residue-trapezoidal-decision.rst), and the
       comparator did not regenerate at 0 V and sagged at 2.5 V in
       (doc/notes/residue-common-mode-offset.rst), both fixed; it still takes no decision
       below about -0.3 V (doc/notes/residue-negative-common-mode.rst, open).
     - CI: ``sweep`` prints bias_codes_p and bias_codes_n and the search_loss_off rows.
   * - T2
     - cal and sweep run the decision rule written in the deck; the power rows hold at any
       flip ratio, so a wrong frozen code in the real logic would pass.
     - rows 3 and 4 uncovered for the real logic
     - The harvest bench prints the frozen code, the flips to CAL_DONE and the flip ratio
       of the first flip after the freeze; its adc_bridge inputs carry transistor copies of
       kf_ctrl's input cells.
     - CI: ``harvest`` at every corner, rows harvest_frozen_ratio and harvest_cal_flips.
   * - T3
     - cal and sweep start at a zero crossing and never simulate the falling threshold,
       FWD and ARMED between flips.
     - rows 1 and 2 with zero-crossing offset
     - The arming bench (S3).
     - CI: ``arming`` at tt, ss_cold and ff_hot, four offset cases each.
   * - T4
     - VHIGH first: READY is high before VDD exists; with RST_N rising with VDD kf_ctrl is
       never reset and starts anywhere; the co-simulation hides it.
     - rows 2 and 3 in a supply order
     - kf_ref makes POR_N, kf_ctrl's VDD power-on reset: VDD detected on the VHIGH side
       with hysteresis, low until VDD has been valid for at least two clock periods
       (doc/notes/powerup-por.rst, doc/notes/powerup-por-ratings.rst); kf_ctrl is reset
       while RST_N, READY or POR_N is low.
     - CI: ``ref`` rows por_delay, por_delay_vhigh_first, por_delay_vdd_first,
       por_delay_dip, por_trip_on, por_trip_off at 0 and 70 C; tests/test_powerup.py (the
       gate-level netlist in Icarus with RST_N and READY high from time 0, from unknown and
       from deposited register states, and a case without POR_N that must stay unknown);
       ``make supply-order`` (either supply first, RST_N high throughout, doc/runs.rst).
   * - T5
     - At the measured cost of a point the budgets do not fit CI: the oneshot bench alone
       would be most of CI's points.
     - CI time
     - Budgets by time points, each printed, now rows of the project's own configuration
       (harvest_points, harvest_flip_points, harvest_startup_points, ref_points,
       oneshot_points, sweep_points, cal_points, arming_points). The one-shot, sweep and
       cal benches are over their budgets (listed in signoff/pending with their figures).
     - CI's wall time and each bench's CPU in the README.
   * - G1
     - The residue comparator's PMOS pair drove its NMOS latch directly and was saturated
       at the trip only above about +0.2 V in: 9-16 mV of offset (3 sigma) at 0 V, 5.6-6.6
       mV at 2.5 V, no decision at all below about -0.3 V; the search with the offset at
       -3 sigma lost 0.015-0.016.
     - rows 3 and 4 across mismatch
     - ``kf_residue`` with complementary inputs: PMOS source followers (200/4) lift both
       inputs onto a PMOS pair (150/4, 600 um2 a device) for the low common mode, and an
       NMOS pair (120/2.5, 300 um2) with cascodes drives the same outputs for the high
       one; one tail limited to 6/1 so that the latch trips near Vtn; 20 fF on the output
       latch's nodes; strobed only while CAL_DONE is low (the glue's STRB), so its power is
       spent only during the search (doc/notes/residue-complementary-inputs.rst and the
       notes it names).
     - CI: ``resoff`` rows residue_offset_cmneg (-0.7 V), _cm0, _cm12, _cm25, _cm30 with 30
       samples a corner (3 sigma at most 4.24 mV); ``resrange`` row residue_range (the
       decision's sign at +-5 mV over 12 common modes from -0.7 to 3.0 V, every corner);
       ``sweepoff`` rows search_loss_offp and _offn with the offset forced to 4.3 mV;
       ``cal`` row flip_ratio. The same decisions at a ten times smaller step limit
       (resopen, resoff, resrange; doc/runs.rst). Open: at ff_hot an early opening kicks
       the tail node below VSS, 5.626 V gate to source in the harvest (rating_gate, listed;
       doc/notes/residue-opening-kick.rst).
   * - H1
     - The decision is taken while the switches conduct, so its common mode follows
       VHAR_N: about 0 V from state B and about 2.5 V from state A; a level shift in the
       high path leaves a PMOS pair under threshold at VHIGH 4.5 V.
     - rows 3 and 4 at ss, VHIGH 4.5 V
     - The range measured first: the sweep prints the common mode at every strobe
       (-0.026 to 2.507 V over the 64 codes in both directions at the three corners);
       the comparator decides from -0.7 to 3.0 V (more than 0.2 V beyond each end), the
       level shift only on the low path, the NMOS pair for the high one.
     - CI: ``sweep`` (cm_min_v, cm_max_v); ``resopen`` row residue_open_margin at ff_hot
       (the decision ends 10.0 ns before the switches open).
   * - G2
     - The DAC's group nets sat at VDD between pulses and dumped a charge fixed per group
       into RAMP as a pulse started: with 20 fF of routing a net the major-carry step went
       to -16.5 ns (tt), with 40 fF to -62.6 ns.
     - row 5 once drawn
     - ``kf_oneshot``: every unit runs all the time and its drain is steered onto RAMP or
       to VSS (the ramp's starting level) by an equal pair of 1/0.5 switches, one pair a
       unit in bits 0-4, one pair a group for bit 5 and I0; no unit and no array net
       swings as a pulse starts; 40 fF of estimated wire on every array net
       (doc/notes/oneshot-start-charge.rst). Cost: 3.5 uW of supply power at tt (the
       units run between pulses).
     - CI: ``oneshot`` rows pulse_min, pulse_max, pulse_monotonic with 30 samples a corner,
       schematic with wire estimates; extracted once drawn (not yet).
   * - H2
     - One source-side switch a group charges the group's sources through a fixed
       resistance: a time constant growing as 2^i, a missed charge as 4^i.
     - row 5
     - Drain-side steering (G2); a source-side trial gave W(0) = 4.1 us and step_min -973 ns
       at tt (doc/notes/oneshot-start-charge.rst); one switch pair a group left 3-5 ns odd
       steps at ff_hot, hence a pair a unit in bits 0-4.
     - As G2.
   * - H3
     - Without the start charge, W(0) at ss would reach about 1.23 us (over 1.2 us).
     - row 5, pulse_min at ss
     - Ramp MIM 23.5 um for equal margins of W(0) at ss_cold and W(63) at ff_hot
       (doc/notes/oneshot-dac-ratio.rst): W(0) 0.97-1.10 us at ss_cold, W(63) 3.23-3.30 us
       at ff_hot (6-10 samples).
     - CI: ``oneshot`` rows pulse_min and pulse_max, 30 samples a corner.
   * - H4
     - The half unit was sized against the start charge's code step of about 1.25 units.
     - row 4 with the offset
     - Half unit of four unit devices in series: 0.46-0.51 of a measured code step over
       codes 36-56 (``oneshot --at frozen=0,1``, nominal, three corners).
     - CI: ``sweepoff`` rows search_loss_offp and _offn; ``sweep`` row search_loss.
   * - G3, H5
     - CI took 38 minutes and 17,300 CPU s; the oneshot bench was half of it, the sweep
       ran 30 minutes a run.
     - CI time
     - The sweep reads the circuit once a run (its ``reset`` had also dropped the save
       list: doc/notes/bench-reset-drops-saves.rst), the offset searches in a bench of
       their own (``sweepoff``, doc/notes/sweep-split.rst). The one-shot bench's points a
       pulse (about 325 against 80) and CI's CPU are not met: listed.
     - CI's wall time and each bench's CPU in the README.
   * - G4
     - Bench rules: zcd.sp biased from ideal sources; oneshot.sp's CAL_DONE ideal and
       FLIP's load a capacitor; the hd cells inside the analog blocks without junctions;
       the BT well junction an ideal capacitor.
     - benches' rules
     - zcd and zcdoff take their bias from kf_ref; oneshot.sp drives CAL_DONE through 1
       kohm and loads FLIP with the residue comparator's strobe inputs and 20 fF; 3-5 fF of
       junction and wire on every hd output inside kf_flipsw, kf_ref, kf_oneshot,
       kf_residue and the glue; BT's n-well junction is the kit's ps2nw junction (its
       parameters without the series resistor: the combined model library has no such
       diode, and the kit's resistor gives quantised currents here,
       doc/notes/flipsw-dnw-diode-noise.rst). The flip bench read the same ratios within
       0.0004 with it.
     - The benches as rerun in CI.
   * - G5
     - The 5.44 V gate reading at ff_hot was kf_ref's READY level shifter, its gate on a
       node pulled to VHIGH.
     - rating margin
     - A cascode on VT before the level shifter, as in the POR branch
       (doc/notes/ref-ready-gate-rating.rst): kf_ref's largest gate voltage 4.94 V at
       ff_hot.
     - CI: ``harvest`` row rating_gate at ff_hot.
   * - G6
     - kf_zcd's own offset was not measured; the arming bench forced the plan's 10 mV.
     - zero-crossing offset
     - Measured: sigma 2.02 mV (ZC_P) and 3.18 mV (ZC_N), 3 sigma at most 9.7 mV, under
       the 10 mV that the arming bench forces (doc/notes/zcdoff-statistic.rst).
     - CI: ``zcdoff`` rows zcd_offset_p and zcd_offset_n (sigma at most 3.333 mV, 30
       samples a corner); ``arming`` at +-10 mV.
   * - G7
     - ss_cold: state-A decisions read early; search froze 44, loss 0.018.
     - row 4
     - Pre-bias tail on CN while STROBE is high (doc/notes/residue-drain-memory.rst).
     - CI: ``sweep`` search_loss from both starts; ``harvest`` row harvest_code_loss.
