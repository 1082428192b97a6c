* cosim_ctrl: the co-simulated kf_ctrl (benches/cosim/kf_ctrl_cosim.spice) on a fast clock
*
* Known answer for the mapping of the d_cosim vectors onto the SPICE pins: the search of
* benches/cosim/ctrl_search.inc freezes code 52 (11 if the bus were swapped) after six
* decisions, and a FLIP held over two clock edges raises KILL.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.include benches/cosim/kf_ctrl_cosim.spice
.model kf_ctrl_vvp d_cosim simulation="ivlng" sim_args=["build/rtl/kf_ctrl_cosim.vvp"]
.include benches/cosim/ctrl_search.inc
VCLK CLK CLKA 0

.control
tran 10n 92u 0 50n
let vh = 0.9
meas tran armed_at_15us find v(armed) at=15.5u
meas tran cal_at_60us find v(cald) at=60u
meas tran kill_at_88us find v(kill) at=88.7u
let n = length(time) - 1
let code = (v(d0)[n] gt vh) + 2*(v(d1)[n] gt vh) + 4*(v(d2)[n] gt vh) + 8*(v(d3)[n] gt vh)
let code = code + 16*(v(d4)[n] gt vh) + 32*(v(d5)[n] gt vh)
let cal_done = v(cald)[n] gt vh
echo "cosim: code $&code cal_done $&cal_done armed15 $&armed_at_15us cal60 $&cal_at_60us kill88 $&kill_at_88us"
.endc
.end
