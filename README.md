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
make harvest    # the whole circuit at typical (about 7 minutes): prints the harvested power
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
loads; nothing is drawn yet), on this machine (8 cores), unless another run is named. Rows
not met, and parts not built yet, stand in `signoff/pending`; `doc/runs.rst` has every
bench's figures and the runs outside CI, and `doc/design_review.rst` the review's findings
with the runs that cover them.

What ran for this landing: the clean-clone CI run (`.ci/run`, empty HOME) of commit 9a4e5b4,
stopped after 60 minutes, when it had finished the project's 44 tests, harvest, cal, the
sweep at tt and 32 of the oneshot bench's 93 runs, and when the sweep's 40-minute time-out
had ended its ss_cold and ff_hot runs on the fully loaded machine (the time-out is now 90
minutes); then, on the final cells, the sweep at ss_cold and ff_hot and every other bench of
`signoff/kimflip.toml` at every corner with its samples (`signoff sim signoff/kimflip.toml
BENCH`), except the oneshot bench's ss_cold and ff_hot samples (their 6 and 10 samples
while designing are given). The whole of `signoff run` did not run to its end on this
landing.

The whole macro runs with kf_ctrl co-simulated: its synthesised gate-level netlist runs in
Icarus inside ngspice (d_cosim), behind transistor copies of its port buffers
(`benches/cosim/`); every analog block, the glue and every kit cell inside a block are
transistors. kf_ctrl's own supply power is counted from the kit's Liberty
(doc/notes/ctrl-supply-count.rst).

| row (kimflip specification, section 5; project rows marked) | limit | tt | ss_cold | ff_hot | worst corner, margin |
|---|---|---|---|---|---|
| harvest_typical, harvest: power into 3.0 V, calibrated | >= 60 uW | 100.16 | 99.80 | 99.99 | ss_cold, 66% |
| harvest_gain: over flipping disabled | >= 2.2 | 2.526 | 2.517 | 2.523 | ss_cold, 14% |
| supply_power: VHIGH and VDD after the freeze | <= 6 uW | 4.155 | (2.68) | (6.95) | tt, 31% |
| rating_gate, rating_drain (harvest) | <= 5.5 V; <= 10.5 V | 5.14; 5.30 | 4.43; 4.50 | **5.64**; 6.39 | ff_hot, **-0.14 V** (listed) |
| flip_ratio: after calibration, 10 samples (cal) | >= 0.75 | 0.854-0.858 | 0.851-0.858 | 0.853-0.856 | ss_cold, 13% |
| search_flips, search_loss (sweep) | <= 8; <= 0.01 | 6; 0 | 6; 0.0014 | 6; 0 | ss_cold, 86% |
| rating_gate_sweep, rating_drain_sweep | <= 5.5 V; <= 10.5 V | 4.90; 5.45 | 4.53; 4.82 | 5.41; 6.39 | ff_hot, 0.09 V |
| pulse_min, 30 samples (oneshot) | <= 1.2 us | 0.781 | (1.148) | (0.616) | ss_cold, 4% (3 samples) |
| pulse_max, 30 samples | >= 3.0 us | 4.083 | (5.155) | (3.269) | ff_hot, 9% (6 samples) |
| pulse_monotonic, 30 samples | >= 0 ns | 9.35 | (11.59) | (7.43) | ff_hot, 7.4 ns (10 samples, trtol 1) |
| ref_startup (0 and 70 C) | <= 500 us | 7.5-20.0 over the corners | | | ff_hot at 0 C, 96% |
| ref_loop_gain | <= 0.9 | 0.361-0.369 over the corners | | | ss_cold, 59% |
| stretch: harvest at tt; flip ratio at tt | >= 80 uW; >= 0.85 | 100.16; 0.854 | | | |
| project: harvest_frozen_ratio, harvest_cal_flips | >= 0.75; <= 8 | 0.857; 6 (51) | 0.840; 6 (44) | 0.856; 6 (56) | ss_cold, 12% |
| project: search_loss_offp, search_loss_offn (offset forced to +-4.3 mV) | <= 0.01 | 0; 0 | 0; 0 | **0.0168**; 0 | ff_hot (listed) |
| project: residue offset, 3 sigma, -0.7 / 0 / 1.2 / 2.5 / 3.0 V in, 30 samples | <= 5 mV | worst over the corners: 3.32 / 3.26 / 3.85 / 2.10 / 2.12 | | | ff_hot at 1.2 V, 23% |
| project: residue_range (+-5 mV, -0.7 to 3.0 V); residue_open_margin (ff_hot) | 0; >= 0 ns | 0 | 0 | 0; 10.33 | |
| project: zcd_offset_p, zcd_offset_n (sigma, 30 samples) | <= 3.333 mV | 2.43-2.45; 2.55-2.59 over the corners | | | 22% |
| project: tswap_0to70, tswap_70to0 (code frozen at one end) | >= 0.75 | 0.854; 0.861 | 0.829; 0.755 | 0.854; 0.864 | ss_cold, 0.7% |
| project: arming_halves (offset -10 / +10 mV) | 0 | 0 | 0 | 0 | |
| project: POR_N delay after VDD valid, four orders (0 and 70 C); trip on / off | >= 500 us; <= 1.55 V; >= 0.6 V | 608-2064 us; 1.51 V; 0.90 V, worst over the corners | | | trip on at ss_cold 0 C, 0.04 V |

Figures in brackets are outside a row (supply power is a row at tt only) or from fewer
samples while designing (doc/runs.rst). The flip timing error (cal, the inductor's current
at the switches' opening read as time): at code 32, before calibration, 816-914 ns early at
tt (16.8-18.3 codes), 111-542 ns at ss_cold, 1125-1147 ns at ff_hot; at the frozen code,
-46 to +21 ns at tt, -63 to -13 ns at ss_cold, -8 to +35 ns at ff_hot (10 samples a corner).

CPU: the CI run stopped after 59 minutes had used about 31,000 CPU s by then. With every
core busy a oneshot run took 290-370 s at trtol 1 (172 s alone), now about 265 s at trtol 3
(the default trtol decided pulse_monotonic in a sample, doc/notes/oneshot-point-budget.rst);
a cal run about 330 s, a harvest run 9-14 minutes, a sweep run 40-50 minutes. The whole of
CI on this machine comes to roughly 50,000 CPU s, about 105 minutes on 8 cores:
over the 30 minutes aimed at, under CI's 120-minute limit, and far over the 12,000 s that 2
cores would allow (listed as ci_time). The time-point budgets are missed: oneshot about 230
a pulse (80), cal 494-588 a flip (300), sweep up to 605 (300).

Event benches (`benches/extra.toml`, each from just before its event, at its own step limit
and at one ten times smaller; doc/runs.rst, with the cells of the previous landing): the
conduction onset after a flip (`onset`), the flip path from the zero crossing in both
directions (`flipev`) and the supply ramp (`startup`) give the same logic states at 2 and
0.2 us. Open: during the supply ramp the switch's G-S reads a positive overshoot at 2 us
(up to 0.39 V at ff_hot, 0.006 V at 0.2 us) where its tie takes over
(doc/notes/startup-floating-driver.rst). Either supply first with RST_N high throughout
(`make supply-order`, 8 runs at tt, 0 and 70 C, previous landing's cells): every run
calibrated to code 47 after six flips.

## Layout of the repository

- `cells/` leaf SPICE subcircuits, one block a file; `top/` the macro and its glue; `rtl/` the
  logic; `layout/` the one-shot's klayout.db script (its device kinds so far) and their check.
- `benches/` plain ngspice decks run by signoff (`signoff/kimflip.toml` lists them).
- `scripts/` the logic's synthesis script, the count of its frozen supply power from the
  Liberty (`ctrl_power.py`), the device-rating measurement (`ratings_ctl.py`,
  `ratings.py`) and the harvest bench's driver (`harvest_run.py`: the whole-macro run, its
  ratings, then its frozen code in the flip path), with their tests in `tests/`.
- `benches/cosim/` kf_ctrl's co-simulated form for the whole-macro benches (the d_cosim
  wrapper with transistor port buffers, the Verilog wrapper that prints the run's progress)
  and the known-answer search that tests it.
- `signoff/` the configuration, the copy of the locked limits, and `pending`.
- `build/` everything generated (the synthesised netlist and its co-simulation build, the
  kit's cell models at a 10 ns unit, rating lines, sign-off runs); never committed.
