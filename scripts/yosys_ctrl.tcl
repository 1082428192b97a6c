# Synthesis of kf_ctrl to sky130_fd_sc_hd at the typical Liberty corner.
# Run from the project root:  TMPDIR=/tmp yosys -c scripts/yosys_ctrl.tcl
# Writes build/rtl/kf_ctrl.v (gate level, kit cells by name) and build/rtl/kf_ctrl.stat.
yosys -import

set pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib  "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set out  "build/rtl"

# Cells kept out of the mapping: the low-power cells carry extra supply pins (KAPWR,
# VPWRIN, ...) that the logic supply does not have; probes and clock gates are not logic.
set dont_use {}
foreach pat {*lpflow* *probe* *dlclkp* *sdlclkp* *clkdlybuf* *clkinvlp*} {
    lappend dont_use -dont_use $pat
}

file mkdir $out
# the kit cells as black boxes, so that checks know their pin directions
read_liberty -lib $lib
read_slang rtl/kf_ctrl.sv
hierarchy -check -top kf_ctrl
synth -top kf_ctrl -flatten
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean
# one buffer on every port bit: each input net loads exactly one kit cell, and each output
# leaves through one, so the whole-macro benches can load the co-simulated logic's inputs
# and drive its outputs with transistor copies of the very cells that stand at its edge
iopadmap -bits -inpad sky130_fd_sc_hd__buf_1 X:A -outpad sky130_fd_sc_hd__buf_1 A:X
opt_clean
# constants from tie cells, one a module
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# a port driven straight from another port gets a buffer (no aliased SPICE nodes)
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
tee -o $out/kf_ctrl.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/kf_ctrl.v
