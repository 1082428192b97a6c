# kimflip

kimflip is a SKY130 bias-flip rectifier macro for a piezoelectric harvester that powers a
batteryless sensor-node radio. At each zero crossing of the piezo current it closes an
external 47 uH inductor across the harvester's capacitance for half a ring period, so the
piezo voltage flips from +VRECT to nearly -VRECT instead of being charged through it by the
harvester's own current; the charge saved goes into the 3.0 V rectifier node. At start-up a
successive-approximation search sets the flip pulse width so that the inductor's current has
reached zero when the switches open. The target is at least 60 uW into 3.0 V at every
corner (kimflip specification, section 1).

```
make harvest    # the whole circuit on transistors at typical: prints the harvested power
make test       # the project's tests, then `signoff run` on every configuration in signoff/
```

`make harvest` builds the calibration logic from its SystemVerilog source and runs the
whole-circuit bench (`benches/harvest.sp`) at the typical corner with the sign-off tool;
`p_flip_uw` is the harvested power with flipping, `p_noflip_uw` the same bench with flipping
disabled. `make test` is what CI runs (`.ci/run` installs what it needs first).

The project needs **signoff**, the sign-off command installed on the machine
(`signoff help`): it runs the benches at every corner and with mismatch, and judges each
figure against the locked rows of the specification (`signoff/kimflip.limits.toml`, an
exact copy of the lock). Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which CI prints.

## Block diagram

```
 VHAR_P --+-------------------- L 47 uH (off core) --------------- LX
          |                                                         |
      kf_bridge --VTOP--[S_OUT]-- VRECT           kf_flipsw: M1-S-M2 back to back, bootstrap,
          |   N1/N2 low side                      level shifter; clamps and snubber on LX,
 VHAR_N --+-------------------------------------------------------- clamps on VHAR_P/N
     | low-side nodes                                         ^ FLIP_G
  kf_zcd: ZC_P, ZC_N (hysteresis) -> glue -- TRIG --> kf_oneshot -- FLIP --> kf_residue
        FWD -> S_OUT gate (0/VRECT)   ^ ARMED    ^ DELAY[5:0]    FLIP's end = strobe | RES
                                 kf_ctrl (SAR, arming, KILL guard) <-----------------+
  kf_ref: nA bias currents to kf_zcd and kf_oneshot; READY
```

| block | file | what it is |
|---|---|---|
| kf_bridge | cells/kf_bridge.spice | gate-cross-coupled full bridge, output switch S_OUT with its VRECT driver |
| kf_zcd | cells/kf_zcd.spice | PMOS-input zero-crossing comparators, +2 / -15 mV hysteresis, qualified by the other terminal |
| kf_oneshot | cells/kf_oneshot.spice | relaxation one-shot, 6-bit current DAC, W = k*R*C |
| kf_flipsw | cells/kf_flipsw.spice | bootstrapped back-to-back flip switches, clamps, LX snubber |
| kf_residue | cells/kf_residue.spice | StrongARM residue comparator strobed at the flip's end |
| kf_ref | cells/kf_ref.spice | beta-multiplier nanoamp reference with start-up and READY |
| kf_rxhigh | cells/kf_rxhigh.spice | the kit's xhigh_po resistor with its temperature coefficient restored |
| kf_ctrl | rtl/kf_ctrl.sv | SAR calibration, arming, KILL guard (synthesised to sky130_fd_sc_hd) |
| kimflip | top/kimflip.spice | the macro: blocks, three glue cells and kf_ctrl |

Pins and signals: `doc/blocks.rst`. Design review and the runs that cover it:
`doc/design_review.rst`. Design failures met on the way: `doc/notes/`. Recorded runs
outside CI: `doc/runs.rst`.

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads; nothing is drawn yet), from the run named beside it: "CI" is `signoff run
signoff/kimflip.toml` as `make test` runs it; `doc/runs.rst` records the runs outside CI
(`make X`). Rows not met, and parts not built yet, stand in `signoff/pending`. The last
clean-clone run of `.ci/run` (empty HOME, 8 cores) ended `SIGNOFF OPEN` in 1827 s: the
reference's rows met, every other row listed in `signoff/pending`.

**The whole macro does not yet calibrate or harvest in simulation.** In the whole-macro
bench the kit's logic cells (kf_ctrl, the glue, the one-shot's flip-flop) take states
within single time steps of ngspice, so flips and search decisions come or go with the step
sequence: no run has shown a frozen code, and the harvest rows are open
(doc/notes/harvest-no-calibration.rst). The blocks work on their own benches.

| row (kimflip specification, section 5) | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| harvest_typical, harvest: power into 3.0 V, calibrated | >= 60 uW | no figure: the run did not finish in 45 minutes | the same | the same | signoff sim, all corners |
| harvest_gain: over flipping disabled | >= 2.2 | no figure | | | CI |
| supply_power: VHIGH and VDD after the freeze | <= 6 uW | no figure (the code never froze) | | | CI |
| rating_gate, rating_drain: largest Vgs, Vgd, Vgb; Vds | <= 5.5 V; <= 10.5 V | no figure (the same runs) | | | signoff sim, all corners |
| pulse_min: flip width at DELAY = 0 | <= 1.2 us | 0.737 (nominal); 0.666-0.683 (2 samples) | 1.014-1.040 (2 samples) | 0.502 (1 sample, fine tolerances, an earlier form of the reset path) | make oneshot |
| pulse_max: flip width at DELAY = 63 | >= 3.0 us | 5.103; 5.052-5.106 | 7.584-7.726 | 3.403 | make oneshot |
| pulse_monotonic: smallest step | >= 0 ns | 4.49; -209 and 4.86 (the -209 is the 0.25 V crossing's flaw, doc/notes/oneshot-lost-pulses.rst) | 9.30-9.59 | 0.68 | make oneshot |
| ref_startup (0 and 70 C) | <= 500 us | 13.7 / 12.0 | 5.5 / 3.8 | 20.3 / 19.5 | CI |
| ref_loop_gain | <= 0.9 | 0.364 | 0.369 | 0.361 | CI |
| flip_ratio (cal, 10 samples) | >= 0.75 | not run (outside CI) | | | make cal |
| search_flips, search_loss | <= 8, <= 0.01 | not run (the sweep takes hours) | | | make sweep |
| model_error, logic_bench, logic_reset, flow_* | | not built yet | | | |

The one-shot's 30-sample rows run outside CI: at ff_hot its flip-flop repeats or loses
pulses at the bench's time steps (a 0.1 ns step limit gives clean pulses), and the charge
tolerance that resolves it costs about 7 CPU hours for the 90 runs
(doc/notes/oneshot-lost-pulses.rst).

Flip path at tt (`make flip`, single flips at fixed widths): flip ratio 0.836 at 2.15 us,
R(M1)+R(M2) 3.0 ohm plus 0.4 ohm of estimated wiring, 0.19 nJ from VHIGH a flip; the
residue comparator's decision changes sign between 2.15 and 2.25 us.

## Layout of the repository

- `cells/` leaf SPICE subcircuits, one block a file; `top/` the macro; `rtl/` the logic.
- `benches/` plain ngspice decks run by signoff (`signoff/kimflip.toml` lists them).
- `scripts/` the logic's synthesis script and netlist converter, and the device-rating
  measurement (`ratings_ctl.py`, `ratings.py`) with its tests in `tests/`.
- `signoff/` the configuration, the copy of the locked limits, and `pending`.
- `build/` everything generated (the synthesised netlist, rating lines, sign-off runs); never
  committed.
