# kimflip build. `make` builds everything the benches simulate, from source.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
export TMPDIR := /tmp

CONFIG := signoff/kimflip.toml

.PHONY: all ratings harvest test pending deps
all: ctrl ratings

# ---- logic begin
# kf_ctrl, rebuilt from rtl/kf_ctrl.sv on every build: yosys maps it to sky130_fd_sc_hd at
# the typical Liberty corner (build/rtl/kf_ctrl.v), with one buffer on every port bit.
# The whole-macro benches co-simulate it: Icarus runs that gate-level netlist with the kit's
# cell models inside ngspice (d_cosim), wrapped by benches/cosim/kf_ctrl_cosim.v, which
# prints the run's progress (build/rtl/kf_ctrl_cosim.vvp); its port buffers stand in the
# benches as transistors (benches/cosim/kf_ctrl_cosim.spice).
CTRL_V     := build/rtl/kf_ctrl.v
CTRL_VVP   := build/rtl/kf_ctrl_cosim.vvp
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# kf_ctrl's own supply power once frozen, from the typical Liberty (its share of the harvest
# bench's p_supply_uw: the co-simulated logic draws no current in ngspice)
CTRL_POWER := build/rtl/kf_ctrl_power.inc
TT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: ctrl ctrl-force test-ctrl
ctrl: $(CTRL_VVP) $(CTRL_POWER)

$(CTRL_V): rtl/kf_ctrl.sv scripts/yosys_ctrl.tcl ctrl-force
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/kf_ctrl.yosys.log -c scripts/yosys_ctrl.tcl
	@sed -n 's/^ *\([0-9][0-9]*\) .* cells$$/kf_ctrl: \1 cells/p' build/rtl/kf_ctrl.stat

# The kit's cell models are compiled with a 10 ns time unit (their own is 1 ns / 1 ps): the
# co-simulation tolerates a disagreement of one unit between the logic's time and the
# analog run's after a shortened step (doc/notes/whole-macro-integration.rst). Each gate
# then takes 10 ns. The copies are generated here from the kit's files.
$(CTRL_VVP): $(CTRL_V) benches/cosim/kf_ctrl_cosim.v
	sed 's|^`timescale .*|`timescale 10ns / 10ns|' $(HD_VERILOG)/primitives.v \
	  > build/rtl/hd_primitives_10ns.v
	sed 's|^`timescale .*|`timescale 10ns / 10ns|' $(HD_VERILOG)/sky130_fd_sc_hd.v \
	  > build/rtl/hd_cells_10ns.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s kf_ctrl_cosim -o $@ \
	  build/rtl/hd_primitives_10ns.v build/rtl/hd_cells_10ns.v $(CTRL_V) \
	  benches/cosim/kf_ctrl_cosim.v

$(CTRL_POWER): $(CTRL_V) scripts/ctrl_power.py
	python3 scripts/ctrl_power.py $(CTRL_V) $(TT_LIBERTY) -o $@

# the Icarus unit test of kf_ctrl (RTL and gate level), the co-simulation's known answer
# and the Liberty count
test-ctrl: ctrl
	python3 -m pytest -q -p no:cacheprovider tests/test_ctrl.py tests/test_cosim.py \
	  tests/test_ctrl_power.py tests/test_powerup.py
# ---- logic end

# ---- device ratings: the control lines that measure every g5v0d10v5 device of a bench
RATED_BENCHES := harvest sweep
NETLISTS := $(wildcard cells/*.spice) top/kimflip.spice top/kf_glue.spice
ratings: $(foreach b,$(RATED_BENCHES),build/ratings/$(b)_meas.inc)

build/ratings/%_meas.inc: benches/%.sp $(NETLISTS) $(wildcard benches/*.inc) scripts/ratings_ctl.py
	@mkdir -p build/ratings
	python3 scripts/ratings_ctl.py $< build/ratings/$* $(NETLISTS)

# ---- the main job: the whole circuit at typical, printing harvested power
harvest: all
	signoff sim $(CONFIG) harvest --corner tt

# ---- the tests: the project's own tests, then the whole sign-off of every configuration
# what the tests import beyond the machine's tools: pytest, from the package registry
deps:
	@python3 -c "import pytest" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check pytest

test: deps all
	python3 -m pytest -q tests
	@$(MAKE) --no-print-directory pending
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; \
	done

# ---- benches outside CI (benches/extra.toml); their results are recorded in doc/runs.rst
EXTRA := benches/extra.toml
.PHONY: oneshot cal sweep sweepoff tswap arming zcdoff zcd flip weak phase supply-order rc-extremes
# CI's benches one at a time at every corner, with their samples (signoff/kimflip.toml)
oneshot cal sweep sweepoff tswap arming zcdoff: all
	signoff sim $(CONFIG) $@
zcd flip weak: all
	for c in tt ss_cold ff_hot; do signoff sim $(EXTRA) $@ --corner $$c; done
# the clock's first edge stepped over one clock period
phase: all
	signoff sim $(EXTRA) phase --corner tt --at clk_at=25u,75u,125u,175u,225u
# either supply first, RST_N high throughout, at 0 and 70 C
supply-order: all
	signoff sim $(EXTRA) order --corner tt --at vd_at=0,100u --at vh_at=0,100u --at temp=0,70
# the one-shot at both-high cold and both-low hot R*C (the slow and fast
# corners carry res and cap high and low at 0 and 70 C)
rc-extremes: all
	for c in ss_cold ff_hot; do signoff sim $(CONFIG) oneshot --corner $$c --samples 0; done
# the corner crossings: each block's shortest bench at the crossings of the specification's
# ranges (benches/crossings.toml lists them)
CROSSINGS := ff_hot_lo ss_cold_rclo ff_hot_rchi tt_vdd_hi_vh_lo tt_vdd_lo_vh_hi
.PHONY: crossings layout-devices
crossings: all
	for b in ref zcd arming flip resoff oneshot; do for c in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $$b --corner $$c --samples 0 || exit 1; done; done
# the one-shot's device kinds drawn alone and checked (DRC, LVS)
layout-devices:
	$(PYTHON_EXE) layout/kf_oneshot.py devices
	signoff run layout/devices.toml --only drc,lvs

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@grep -v '^\s*\(#\|$$\)' signoff/pending
