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

What ran for this landing: the clean-clone CI run (`.ci/run`, empty HOME, CI=true) of
commit 096b2d1, to its end: the project's 64 tests, then `signoff run` of
`signoff/kimflip.toml` with every bench at every corner and its samples, and the planted
fault: SIGNOFF OPEN (everything that failed is in `signoff/pending`), 2,250 s wall on this
machine. The commits after it change documents only. The table's figures are that run's.

The whole macro runs with kf_ctrl co-simulated: its synthesised gate-level netlist runs in
Icarus inside ngspice (d_cosim), behind transistor copies of its port buffers
(`benches/cosim/`); every analog block, the glue and every kit cell inside a block are
transistors. kf_ctrl's own supply power is counted from the kit's Liberty
(doc/notes/ctrl-supply-count.rst).

| row (kimflip specification, section 5; project rows marked) | limit | tt | ss_cold | ff_hot | worst corner, margin |
|---|---|---|---|---|---|
| harvest_typical, harvest: power into 3.0 V, calibrated | >= 60 uW | 100.23 | 100.14 | 99.98 | ff_hot, 67% |
| harvest_gain: over flipping disabled | >= 2.2 | 2.528 | 2.527 | 2.523 | ff_hot, 15% |
| supply_power: VHIGH and VDD after the freeze | <= 6 uW | 4.153 | (2.68) | (6.95) | tt, 31% |
| rating_gate, rating_drain (harvest) | <= 5.5 V; <= 10.5 V | 5.14; 5.17 | 4.61; 4.61 | **5.63**; 6.37 | ff_hot, **-0.13 V** (listed) |
| flip_ratio: after calibration, 10 samples (cal) | >= 0.75 | 0.857-0.858 | 0.854-0.857 | 0.845-0.855 | ff_hot, 13% |
| search_flips, search_loss (sweep; the worse of the searches from state A first and from state B first) | <= 8; <= 0.01 | 6; 0 | 6; 0.0016 | 6; 0 | ss_cold, 84% |
| rating_gate_sweep, rating_drain_sweep | <= 5.5 V; <= 10.5 V | 4.90; 5.39 | 4.53; 4.82 | 5.41; 6.38 | ff_hot, 0.09 V |
| pulse_min, 30 samples (oneshot) | <= 1.2 us | 0.780 | 1.165 | 0.622 | ss_cold, 3% |
| pulse_max, 30 samples | >= 3.0 us | 4.082 | 5.101 | 3.226 | ff_hot, 8% |
| pulse_monotonic, 30 samples | >= 0 ns | 7.86 | 9.17 | 7.18 | ff_hot, 7.2 ns |
| ref_startup (0 and 70 C) | <= 500 us | 7.5-20.0 over the corners | | | ff_hot at 0 C, 96% |
| ref_loop_gain | <= 0.9 | 0.361-0.369 over the corners | | | ss_cold, 59% |
| stretch: harvest at tt; flip ratio at tt | >= 80 uW; >= 0.85 | 100.23; 0.858 | | | |
| project: harvest_frozen_ratio, harvest_cal_flips (code) | >= 0.75; <= 8 | 0.857; 6 (51) | 0.855; 6 (43) | 0.855; 6 (56) | ss_cold, 14% |
| project: harvest_code_loss (the whole macro's frozen code against the flip path's best code, both flip directions) | <= 0.01 | 0 | 0.0016 | 0 | ss_cold, 84% |
| project: search_loss_offp, search_loss_offn (offset forced to +-4.3 mV) | <= 0.01 | 0; 0 | 0.0016; 0 | **0.0168**; 0 | ff_hot (listed) |
| project: residue offset, 3 sigma, -0.7 / 0 / 1.2 / 2.5 / 3.0 V in, 30 samples | <= 5 mV | worst over the corners, either sign: 3.82 / 3.83 / 2.26 / 2.42 / 2.63 | | | ff_hot at 0 V, 23% |
| project: residue_range (+-5 mV, -0.7 to 3.0 V); residue_open_margin (ff_hot) | 0; >= 0 ns | 0 | 0 | 0; 9.82 | |
| project: zcd_offset_p, zcd_offset_n (sigma, 30 samples) | <= 3.333 mV | 2.43-2.45; 2.55-2.59 over the corners | | | 22% |
| project: tswap_0to70, tswap_70to0 (code frozen at one end) | >= 0.75 | 0.847; 0.854 | 0.829; 0.752 | 0.855; 0.863 | ss_cold, 0.3% |
| project: arming_halves (offset -10 / +10 mV) | 0 | 0 | 0 | 0 | |
| project: POR_N delay after VDD valid, four orders (0 and 70 C); trip on / off | >= 500 us; <= 1.55 V; >= 0.6 V | 608-2064 us; 1.51 V; 0.90 V, worst over the corners | | | trip on at ss_cold 0 C, 0.04 V |

Figures in brackets are outside a row (supply power is a row at tt only). The flip timing
error (cal, the inductor's current at the switches' opening read as time, 10 samples and the
nominal run a corner): at code 32, before calibration, 884-909 ns early at tt (18.4-18.9
codes), 302-562 ns at ss_cold, 1127-1152 ns at ff_hot; at the frozen code, -24 to +15 ns at
tt, -45 to 0 ns at ss_cold, -73 to +35 ns at ff_hot. The residue comparator's offset is the
same before and after calibration (the resoff rows; it has no trim).

CPU: the CI run took 2,250 s on this 8-core machine with a load average of about 8 (so at
most about 18,000 CPU s), against the 30 minutes aimed at and the 12,000 CPU s that 2 cores
would allow in CI's 120 minutes (listed as ci_time). The harvest bench's climb adds 6-8
flips (about 1.5 CPU minutes a corner), the sweep's second search 6 flips. The time-point
budgets are missed: oneshot 228-238 a pulse (80), cal 529-567 a flip (300), sweep up to 587
(300).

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
