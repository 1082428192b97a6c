* Parts of the logic's stand-in in the event benches (onset, flipev, startup), which run the
* macro without kf_ctrl: each bench defines its own subcircuit kf_ctrl from these two and
* its own CAL_DONE, ARMED and KILL drivers. As the co-simulated logic does, every output
* leaves through a kit buffer and every input is loaded by a kit cell.
*
* kf_ctrl_loads: each input loaded by one sky130_fd_sc_hd__inv_1 and 5 fF of wire
.subckt kf_ctrl_loads CLK RST_N READY POR_N ZC_P ZC_N FLIP RES VDD VSS
XI1 CLK VSS VSS VDD VDD NI1 sky130_fd_sc_hd__inv_1
XI2 RST_N VSS VSS VDD VDD NI2 sky130_fd_sc_hd__inv_1
XI3 READY VSS VSS VDD VDD NI3 sky130_fd_sc_hd__inv_1
XI8 POR_N VSS VSS VDD VDD NI8 sky130_fd_sc_hd__inv_1
XI4 ZC_P VSS VSS VDD VDD NI4 sky130_fd_sc_hd__inv_1
XI5 ZC_N VSS VSS VDD VDD NI5 sky130_fd_sc_hd__inv_1
XI6 FLIP VSS VSS VDD VDD NI6 sky130_fd_sc_hd__inv_1
XI7 RES VSS VSS VDD VDD NI7 sky130_fd_sc_hd__inv_1
CI1 CLK VSS 5f
CI2 RST_N VSS 5f
CI3 READY VSS 5f
CI8 POR_N VSS 5f
CI4 ZC_P VSS 5f
CI5 ZC_N VSS 5f
CI6 FLIP VSS 5f
CI7 RES VSS 5f
.ends kf_ctrl_loads

* kf_ctrl_code: DELAY[5:0] = ccode, each bit from a source through a sky130_fd_sc_hd__buf_1
.subckt kf_ctrl_code DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 VDD VSS ccode=32
VS0 S0 VSS {vdd*(ccode - 2*floor(ccode/2))}
VS1 S1 VSS {vdd*(floor(ccode/2) - 2*floor(ccode/4))}
VS2 S2 VSS {vdd*(floor(ccode/4) - 2*floor(ccode/8))}
VS3 S3 VSS {vdd*(floor(ccode/8) - 2*floor(ccode/16))}
VS4 S4 VSS {vdd*(floor(ccode/16) - 2*floor(ccode/32))}
VS5 S5 VSS {vdd*(floor(ccode/32) - 2*floor(ccode/64))}
XO0 S0 VSS VSS VDD VDD DELAY0 sky130_fd_sc_hd__buf_1
XO1 S1 VSS VSS VDD VDD DELAY1 sky130_fd_sc_hd__buf_1
XO2 S2 VSS VSS VDD VDD DELAY2 sky130_fd_sc_hd__buf_1
XO3 S3 VSS VSS VDD VDD DELAY3 sky130_fd_sc_hd__buf_1
XO4 S4 VSS VSS VDD VDD DELAY4 sky130_fd_sc_hd__buf_1
XO5 S5 VSS VSS VDD VDD DELAY5 sky130_fd_sc_hd__buf_1
.ends kf_ctrl_code
