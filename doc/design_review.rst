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
