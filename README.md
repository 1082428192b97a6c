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
make harvest    # the whole circuit at typical (about 6 minutes): prints the harvested power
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
| harvest_typical, harvest: power into 3.0 V, calibrated | >= 60 uW | 99.5 | no figure: the run stalls at the eighth zero crossing (20.024 ms) | no figure: the run crawls after early openings (7 ms in 30 minutes) |
| harvest_gain: over flipping disabled (39.6 uW) | >= 2.2 | 2.51 | no figure | no figure |
| supply_power: VHIGH and VDD after the freeze | <= 6 uW | 0.744 (0.737 transistors, 0.007 kf_ctrl's logic from the Liberty) | | |
| rating_gate, rating_drain | <= 5.5 V; <= 10.5 V | 5.40 (residue comparator's tail); 5.62 | no figure | no figure |
| harvest_stretch | >= 80 uW | 99.5 (met) | | |
| project row harvest_frozen_ratio: the first flip after the freeze | >= 0.75 | 0.840 (code 47 frozen, 2.15 us) | no figure | no figure |
| project row harvest_cal_flips: READY to CAL_DONE | <= 8 | 6 (32, 48, 40, 44, 46, 47) | no figure (the log shows 32, 48, 40, 36, 38, 37, frozen 36 after six flips) | no figure |
| time points (budget 40,000; start-up 2,000; a flip 1,500) | | 24,905; 1,510; 570 | | |

At tt the run takes about 5.5 minutes of wall time on a loaded 8-core machine. The margins at
tt: harvest 66%, gain 14%, supply 88%, gate rating 0.10 V.
The last clean-clone run of `.ci/run` (empty HOME, 8 cores, commit 9b3818a) ended `SIGNOFF
OPEN` in 1824 s: harvest_typical, supply_power, ref_startup and ref_loop_gain met, with the
tt figures above; every other row listed in `signoff/pending` (at ss_cold the harvest run
stalled at 20 ms, at ff_hot it had reached 7 ms when its 30 minutes ran out).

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
the flip path from the zero crossing (`flipev`: width 1.3316 us at both, ratio 0.2879 and
0.2880) and the supply ramp (`startup`, three corners: the switches stay off) give the same
results at 2 and 0.2 us. The whole harvest at tt with a 0.2 us step limit (once, 137,064
time points) gave the same codes, 99.50 uW and ratio 0.840. Open: the residue comparator's
decisions near zero current at single flips (doc/notes/residue-common-mode-decision.rst).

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
