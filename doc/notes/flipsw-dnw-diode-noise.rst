flipsw: the kit's deep n-well diode cells hold the step at 3 ns after a clock edge
===================================================================================

Seen
  Schematic, ff_hot, after the clamps of doc/notes/flipsw-clamp-body-resistance.rst.

  - The harvest bench calibrated (32, 48, 56, 60, 58, 57, frozen 56 after six flips at
    15.6 ms) and flip 7 ended at 17.520 ms; at the clock's falling edge at 17.750 ms the
    step fell to 1 ns and then stayed at 3.04 ns, nearly constant (a scratch copy of the
    deck: 40,000 time points from 17.51 to 17.86 ms, about 6,800 every 20 us). No node
    moved faster than the piezo's slow charging of VHAR_N; the third differences of every
    node were below 1 nV a step.
  - The onset bench (a flip's aftermath, no logic) with Gear in place of its trapezoidal
    rule showed the same at its own clock edge at 225 us: 13,658 time points, stopped at
    366 us; trapezoidal, 2,289 points for 1.5 ms. In that Gear copy: without the three
    deep n-well diodes of kf_flipsw (S and BB p-wells to the deep n-well, the deep n-well
    to the substrate) 988 points for the whole 1.5 ms, without the inductor 968, without a
    clock edge 951, without the LX snubber still the crawl.
  - A ramp of -4 to 0 V over 1 us across one kit pw2dn cell (7000 um2, 400 um) drew
    -0.98 nA at 0.1 us and exactly 0 at 0.9 us; the same junction parameters without the
    series resistance drew the 1.15-1.86 pF the junction has (4.6-7.4 uA).

Cause
  The kit's parasitic diode cells (sky130_fd_pr__model__parasitic__diode_pw2dn, _ps2dn)
  carry a series resistance of 900e-12 ohm per unit area; the current through it is a
  difference of huge numbers in this ngspice build and comes out in steps of 2^-n A, as
  the kit's clamp diode cells did (doc/notes/flipsw-kit-diodes.rst). Gear's truncation
  error estimate reads that noise in the junctions' charge as a fast change and holds the
  step wherever the noise sets it; the trapezoidal rule's estimate happened to pass it.

Fix
  The three junctions are ngspice diodes with two models in kf_flipsw, kf_pw2dn and
  kf_ps2dn, that take the kit's junction parameters (area and sidewall capacitance with
  their corner factors, grading, built-in potentials and their temperature coefficients,
  saturation currents, emission coefficient, breakdown) and leave out the series
  resistance and the high-injection knee; the junctions are reverse biased in every state
  of the macro, so those two never act. The onset bench with Gear then took 988 time
  points for 1.5 ms at ff_hot.
