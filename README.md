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
  kf_ref: nA bias currents to kf_zcd and kf_oneshot; READY; POR_N into kf_ctrl
```

| block | file | what it is |
|---|---|---|
| kf_bridge | cells/kf_bridge.spice | gate-cross-coupled full bridge, output switch S_OUT with its VRECT driver |
| kf_zcd | cells/kf_zcd.spice | PMOS-input zero-crossing comparators, +2 / -15 mV hysteresis, qualified by the other terminal |
| kf_oneshot | cells/kf_oneshot.spice | relaxation one-shot, 6-bit current DAC steered at the drain, W = k*R*C with a temperature-flat R, half a unit more during the search |
| kf_flipsw | cells/kf_flipsw.spice | bootstrapped back-to-back flip switches, clamps, LX snubber |
| kf_residue | cells/kf_residue.spice | StrongARM residue comparator strobed at the flip's end, complementary inputs for -0.7 to 3.0 V |
| kf_ref | cells/kf_ref.spice | beta-multiplier nanoamp reference with start-up, READY and kf_ctrl's VDD power-on reset POR_N |
| kf_rxhigh | cells/kf_rxhigh.spice | the kit's xhigh_po resistor with its temperature coefficient restored |
| kf_ctrl | rtl/kf_ctrl.sv | SAR calibration, arming, KILL guard (synthesised to sky130_fd_sc_hd) |
| kf_glue | top/kf_glue.spice | the glue: FWD, TRIG, FLIP_G and the residue comparator's strobe STRB (four hd cells) |
| kimflip | top/kimflip.spice | the macro: blocks, the glue and kf_ctrl |

Pins, signals and how each block works: `doc/blocks.rst`. Each bench's set-up and figures:
`doc/benches.rst`. Design review and the runs that cover it: `doc/design_review.rst`.
Design failures met on the way: `doc/notes/`. Recorded runs outside CI, with the corner
crossings (`make crossings`): `doc/runs.rst`. The one-shot's layout so far:
`layout/kf_oneshot.py` (its device kinds, each checked alone: `make layout-devices`).

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads; nothing is drawn yet), from the clean-clone CI run of commit 08bcc78 (`.ci/run` with
an empty HOME on an 8-core machine: `make test`, that is the project's 44 tests, then
`signoff run signoff/kimflip.toml`), unless another run is named. `doc/runs.rst` has every
bench's figures and the runs outside CI. Rows not met, and parts not built yet, stand in
`signoff/pending`.

That run ended `SIGNOFF OPEN` in 2282 s (38 minutes): 33 of 46 rows met, the other 13 exactly
the rows of `signoff/pending` (six of parts not built yet; three time-point budgets; the
residue comparator's offset at its three input levels and the search with that offset at
-3 sigma). The run of commit 20b4581 (documents and the pending list changed since) gave
the same figures and the same 13 open rows in 3272 s, with one more simulation sharing the
machine for its first 23 minutes.

The whole macro runs with kf_ctrl co-simulated: its synthesised gate-level netlist runs in
Icarus inside ngspice (d_cosim), behind transistor copies of its port buffers
(`benches/cosim/`); every analog block, the glue and every kit cell inside a block are
transistors. The whole-macro benches integrate with Gear at ngspice's usual trtol
(doc/notes/whole-macro-integration.rst). kf_ctrl's own supply power, which the co-simulation
does not draw, is counted from the kit's Liberty (6.9 nW at typical,
doc/notes/ctrl-supply-count.rst).

| row (kimflip specification, section 5; project rows marked) | limit | tt | ss_cold | ff_hot | worst margin |
|---|---|---|---|---|---|
| harvest_typical, harvest: power into 3.0 V, calibrated | >= 60 uW | 100.15 | 100.14 | 99.99 | 67% |
| harvest_gain: over flipping disabled (39.63 uW) | >= 2.2 | 2.527 | 2.527 | 2.523 | 15% |
| supply_power: VHIGH and VDD after the freeze | <= 6 uW | 0.783 | (0.510) | (1.288) | 87% |
| rating_gate, rating_drain (harvest) | <= 5.5 V; <= 10.5 V | 4.95; 5.14 | 4.46; 4.50 | 5.44; 6.27 | 0.06 V (ff_hot) |
| flip_ratio: after calibration, 10 samples (cal) | >= 0.75 | 0.857-0.858 | 0.849-0.858 | 0.843-0.856 | 12% |
| search_flips, search_loss (sweep) | <= 8; <= 0.01 | 6; 0 | 6; 0 | 6; 0 | |
| rating_gate_sweep, rating_drain_sweep | <= 5.5 V; <= 10.5 V | 4.95; 5.14 | 4.53; 4.53 | 5.44; 6.13 | 0.06 V (ff_hot) |
| pulse_min, 30 samples (oneshot) | <= 1.2 us | 0.645 | 0.820 | 0.508 | 32% |
| pulse_max, 30 samples | >= 3.0 us | 5.026 | 6.375 | 3.910 | 30% |
| pulse_monotonic, 30 samples | >= 0 ns | 13.59 | 17.36 | 9.74 | 9.7 ns |
| ref_startup (0 / 70 C) | <= 500 us | 15.5 / 11.9 | 9.9 / 5.5 | 20.8 / 19.2 | 96% |
| ref_loop_gain | <= 0.9 | 0.364 | 0.369 | 0.361 | 59% |
| stretch: harvest at tt; flip ratio at tt | >= 80 uW; >= 0.85 | 100.15; 0.857 | | | |
| project: harvest_frozen_ratio, harvest_cal_flips | >= 0.75; <= 8 | 0.858; 6 (47) | 0.855; 6 (41) | 0.856; 6 (53) | |
| project: search_loss_offp, search_loss_offn (offset at +-3 sigma) | <= 0.01 | 0.0080; 0.0095 | 0; **0.0162** | 0; **0.0153** | listed |
| project: residue offset, 3 sigma, 2.5 V / 0 V / -0.5 V in | <= 5 mV | **6.2 / 11.9 / none** | **5.6 / 9.1 / none** | **6.6 / 16.1 / none** | listed |
| project: tswap_0to70, tswap_70to0 (code frozen at one end) | >= 0.75 | 0.851; 0.860 | | | 13% |
| project: arming_halves (offset -10 / +10 mV) | 0 | 0 | 0 | 0 | |
| project: POR_N delay after VDD valid, four orders (0 / 70 C) | >= 500 us | 1451-1511 / 895-969 | 1987-2063 / 1241-1314 | 1016-1062 / 607-686 | 21% |
| project: POR_N trip on / off (0 / 70 C) | <= 1.55 V; >= 0.6 V | 1.45, 1.28 / 1.15, 0.96 | 1.51, 1.34 / 1.21, 1.02 | 1.39, 1.22 / 1.10, 0.90 | 0.04 V |

"none": at -0.5 V in the residue comparator takes no decision (doc/notes/residue-negative-common-mode.rst).
Supply power is a row at tt only; the other corners are given for reference. The harvest
at tt again with a 0.2 us step limit (once, outside CI): the same codes, 100.14 uW, ratio
0.858 after the freeze (147,425 time points).

Time points (budgets of the kimflip architecture, section 6, now project rows) and run time
of each bench in that CI run, summed over its runs (one thread a run):

| bench | runs | time points | budget | run time |
|---|---|---|---|---|
| harvest | 3 | 23,816-24,760 a run; a flip 308-413, start-up 215-288 | 40,000; 1,500; 2,000 | 433 s |
| ref | 9 | 3,297-3,322 a run | 5,000 | 81 s |
| oneshot | 93 | **379-393 a pulse** | 80 | 8,535 s |
| cal | 33 | **466-673 a flip** (max) | 300 | 2,325 s |
| sweep | 3 | **513-554 a flip** (max; about 410 on average) | 300 | 5,403 s |
| resoff | 90 | | | 369 s |
| tswap | 1 | up to 422 a flip | | 119 s |
| arming | 12 | 2,008-2,099 a run | 5,000 | 66 s |

About 17,300 s of run time in all, 38 minutes of wall time on 8 cores (the aim was 30); on 2
cores it would take about two and a half hours, over CI's 120 minutes. The one-shot, cal
and sweep benches are over their time-point budgets (listed, with what was tried in
doc/notes/oneshot-point-budget.rst and doc/notes/residue-trapezoidal-decision.rst).

Event benches (`benches/extra.toml`, each from just before its event, at its own step limit
and at one ten times smaller; doc/runs.rst, with the cells of the previous landing): the
conduction onset after a flip (`onset`), the flip path from the zero crossing in both
directions (`flipev`) and the supply ramp (`startup`) give the same logic states at 2 and
0.2 us. Open: during the supply ramp the switch's G-S reads a positive overshoot at 2 us
(up to 0.39 V at ff_hot, 0.006 V at 0.2 us) where its tie takes over
(doc/notes/startup-floating-driver.rst). Either supply first with RST_N high throughout
(`make supply-order`, 8 runs at tt, 0 and 70 C): every run calibrated to code 47 after six
flips.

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
