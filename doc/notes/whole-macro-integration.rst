Whole macro with co-simulated logic: trtol, the trapezoidal rule and the logic's clock
======================================================================================

Seen
  Schematic, tt, every figure from scratch copies of the decks that ``signoff sim`` writes.

  - With XSPICE devices in a deck (kf_ctrl's d_cosim and its bridges) ngspice lowers trtol
    from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"). The flip-path bench
    (whole macro, a stand-in for the logic, no XSPICE device) at code 28, an early opening
    like the calibration's first flips: trapezoidal with trtol 1, 6,864 time points in the
    50 us around the flip (72 CPU s), ratio 0.190; the internal body nodes of the MOS
    models and the logic nodes of the VDD domain reversed direction at almost every step
    (mV). Trapezoidal with trtol 7: not finished in 3 CPU minutes. Gear with trtol 7: 980
    points, 36 CPU s, ratio 0.187. Gear with trtol 1: not finished in 2.5 CPU minutes.
    At code 46 (near the optimum) Gear with trtol 7 took 1,492 points for the flip, ratio
    0.839; from state B 516 points, ratio 0.810.
  - The co-simulated harvest bench, trapezoidal (trtol 1 from XSPICE): the step stayed at a
    few ns after the first clock edge past the first flip (doc/notes/onset-clock-edge-crawl.rst).
    Trapezoidal with trtol 7: the supply ramp did not finish in 4 CPU minutes. Gear with
    trtol 7: the search ran (32, 48, 40, 44, 46, 47, frozen 46 at 15.6 ms, six flips) in
    about 4 CPU minutes to 20 ms.
  - In those Gear runs the logic's simulator printed "Error: time reversal" at the rising
    edge of FLIP of some flips (three lines each at 10.016, 12.517, 15.016 ms with the
    d_cosim model's default 1 ns output delay; 13 with 10 ns): ARMED, which FLIP clears at
    once, changed 3-4 ns after FLIP rose, the co-simulation shortened the analog step to
    show it, the shortened step failed to converge at the switches' closing and ngspice
    went back to a time before the logic's. The sign-off tool voids a run with an ngspice
    error, as it should: the logic had taken an input at a time the analog run then took
    back. One such run, ignoring the errors, gave 98.8 uW, gain 2.49, code 43, six flips,
    ratio 0.782 after the freeze, 28,218 time points.

Cause
  The trapezoidal rule does not damp stiff modes (the MOS models' body-resistance nodes,
  the clamps and the LX cluster at an opening), and with trtol 1 their step-to-step
  alternation, at mV, holds the step down; the XSPICE rule meant for analog code models
  brought that tolerance into every whole-macro deck. The time reversal is the logic's
  resolution: the co-simulation shim tolerates a disagreement of one tick of the logic's
  time unit, and the kit's cell models set that unit to 1 ps.

Fix
  The whole-macro benches (benches/fixture.inc) integrate with Gear and restore trtol 7
  for the XSPICE devices (``.option method=gear xtrtol=7``): the bridges and the
  co-simulated logic integrate nothing, so the tighter tolerance bought nothing but CPU.
  Gear's damping reads a flip ratio a little low at coarse steps (doc/notes/flipsw-gear-
  flip-ratio.rst), on the safe side of every row. The co-simulated logic runs with a 10 ns
  time unit (the Makefile compiles the kit's cell models with it), so the shim's tolerance
  is 10 ns: kf_ctrl's gates then take 10 ns each, which a 4 kHz logic does not notice.
