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
make harvest    # the whole circuit at typical (about 4 minutes): prints the harvested power
make test       # the project's tests, then `signoff run` on every configuration in signoff/
```

`make harvest` builds the calibration logic from its SystemVerilog source and runs the
whole-circuit bench (`benches/harvest.sp`) at the typical corner with the sign-off tool:
every analog block on transistors, the logic co-simulated; it calibrates, then prints
`p_flip_uw`, the harvested power with flipping, and `p_noflip_uw`, the same bench with
flipping disabled. `make test` is what CI runs (`.ci/run` installs what it needs first).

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
(`make X`) and the event benches. Rows not met, and parts not built yet, stand in
`signoff/pending`.

The whole macro runs with kf_ctrl co-simulated: its synthesised gate-level netlist runs in
Icarus inside ngspice (d_cosim), behind transistor copies of its port buffers
(`benches/cosim/`); every analog block, the glue and every kit cell inside a block are
transistors. The whole-macro benches integrate with Gear at ngspice's usual trtol
(doc/notes/whole-macro-integration.rst). kf_ctrl's own supply power, which the co-simulation
does not draw, is counted from the kit's Liberty (6.9 nW at typical,
doc/notes/ctrl-supply-count.rst).

Whole-macro harvest (`signoff sim signoff/kimflip.toml harvest --corner C`, the run that CI
repeats; doc/runs.rst):

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| harvest_typical, harvest: power into 3.0 V, calibrated | >= 60 uW | 100.2 | 100.2 | 100.1 |
| harvest_gain: over flipping disabled (39.6-39.7 uW) | >= 2.2 | 2.53 | 2.53 | 2.52 |
| supply_power: VHIGH and VDD after the freeze (kf_ctrl's logic 0.007 uW of it, from the Liberty) | <= 6 uW | 0.746 | 0.486 | 1.226 |
| rating_gate, rating_drain | <= 5.5 V; <= 10.5 V | 4.96; 5.35 | 4.50; 4.50 | 5.44; 6.49 |
| harvest_stretch | >= 80 uW | 100.2 (met) | | |
| project row harvest_frozen_ratio: the first flip after the freeze | >= 0.75 | 0.857 (code 47, 2.14 us) | 0.856 (code 36) | 0.856 (code 56) |
| project row harvest_cal_flips: READY to CAL_DONE | <= 8 | 6 (32, 48, 40, 44, 46, 47) | 6 (32, 48, 40, 36, 38, 37, frozen 36) | 6 (32, 48, 56, 60, 58, 57, frozen 56) |
| time points (budget 40,000; start-up 2,000; a flip 1,500) | | 22,082; 273; 391 | 21,954; 226; 429 | 22,660; 242; 403 |

Each corner takes about 4 minutes of wall time on a loaded 8-core machine. The margins at
the worst corner: harvest 67%, gain 15%, supply 80%, gate rating 0.06 V (ff_hot, kf_ref's
mirror, gate on VHIGH less 0.06 V). The clean-clone run of `.ci/run` (empty HOME, 8 cores,
commit addc068) gave these figures at every corner and ended `SIGNOFF OPEN` in 1339 s: 10
of 24 rows met (the eight harvest rows of this table, ref_startup and ref_loop_gain); the
other 14 are the rows of `signoff/pending` (benches that run outside CI, parts not built).

| row (kimflip specification, section 5) | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| pulse_min: flip width at DELAY = 0 | <= 1.2 us | 0.739 | 1.045 | 0.510 | make oneshot, nominal |
| pulse_max: flip width at DELAY = 63 | >= 3.0 us | 5.159 | 7.412 | 3.460 | make oneshot, nominal |
| pulse_monotonic: smallest step | >= 0 ns | 8.68 | 16.46 | 3.07 | make oneshot, nominal |
| ref_startup (0 and 70 C) | <= 500 us | 13.7 / 12.0 | 5.5 / 3.8 | 20.3 / 19.5 | CI |
| ref_loop_gain | <= 0.9 | 0.364 | 0.369 | 0.361 | CI |
| flip_ratio (cal, 10 samples) | >= 0.75 | not run (outside CI) | | | make cal |
| search_flips, search_loss | <= 8, <= 0.01 | not run (the sweep takes hours) | | | make sweep |
| model_error, logic_bench, logic_reset, flow_* | | not built yet | | | |

The one-shot's 30-sample rows run outside CI (`make oneshot`, about 1.5 CPU minutes and 395
time points a pulse, against the next step's budget of 80); the mismatch samples have not
been run with its present cell.

Event benches (`benches/extra.toml`, each from just before its event, at its own step limit
and at one ten times smaller; doc/runs.rst): the conduction onset after a flip (`onset`),
the flip path from the zero crossing in both directions (`flipev`, code 32: ratio 0.2764 /
0.2749 from state A, 0.2885 / 0.2875 from state B, widths within 0.7 ns) and the supply ramp
(`startup`, three corners: the switches stay off) give the same logic states at 2 and
0.2 us. Open: during the supply ramp the switch's G-S reads a positive overshoot at 2 us
(up to 0.39 V at ff_hot, 0.006 V at 0.2 us) where its tie takes over
(doc/notes/startup-floating-driver.rst). The whole harvest at tt with a 0.2 us step limit:
the same codes, 100.17 uW and ratio
0.857 (133,910 time points).

## Layout of the repository

- `cells/` leaf SPICE subcircuits, one block a file; `top/` the macro; `rtl/` the logic.
- `benches/` plain ngspice decks run by signoff (`signoff/kimflip.toml` lists them).
- `scripts/` the logic's synthesis script, the count of its frozen supply power from the
  Liberty (`ctrl_power.py`), and the device-rating measurement (`ratings_ctl.py`,
  `ratings.py`), with their tests in `tests/`.
- `benches/cosim/` kf_ctrl's co-simulated form for the whole-macro benches (the d_cosim
  wrapper with transistor port buffers, the Verilog wrapper that prints the run's progress)
  and the known-answer search that tests it.
- `signoff/` the configuration, the copy of the locked limits, and `pending`.
- `build/` everything generated (the synthesised netlist and its co-simulation build, the
  kit's cell models at a 10 ns unit, rating lines, sign-off runs); never committed.
