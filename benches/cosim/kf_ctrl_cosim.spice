* kf_ctrl co-simulated: the synthesised gate-level netlist in Icarus inside ngspice
*
* The whole-macro benches include this file in place of the transistor netlist of kf_ctrl
* (build/rtl/kf_ctrl.spice): the kit's logic cells as transistors take states that depend
* on the time step over a milliseconds-long run (doc/notes/harvest-no-calibration.rst),
* while kf_ctrl acts only at clock edges and at FLIP's end. Same ports as that netlist.
*
* Its edge stays transistors. Synthesis puts one sky130_fd_sc_hd__buf_1 on every port bit
* (scripts/yosys_ctrl.tcl), so:
* - each input net is loaded by a transistor copy of that input buffer, plus the wire
*   estimate that scripts/v2spice.py gives the netlist's nets (5 fF + 1.5 fF a load), and
*   enters the logic through an adc_bridge at VDD/2;
* - each output leaves the logic through a dac_bridge (0 to VDD, 1 ns edges) into a
*   transistor copy of its output buffer, which drives the macro's net, so every analog
*   input is driven by a kit cell.
* The copies sit on the macro's VDD, so their supply current is in the bench's. The logic
* between the buffers is not transistors here: its supply current is counted apart
* (the harvest bench's p_supply_uw).
* The d_cosim model, kf_ctrl_vvp, is given by the bench deck (it names the compiled
* build/rtl/kf_ctrl_cosim.vvp from the project's root).
.subckt kf_ctrl CLK RST_N READY POR_N ZC_P ZC_N FLIP RES DELAY0 DELAY1 DELAY2 DELAY3 DELAY4
+ DELAY5 CAL_DONE ARMED KILL VDD VSS

* ---- inputs: the input buffers as load (their outputs carry the logic's fan-out estimate)
XIB0 CLK   VSS VSS VDD VDD QCLK sky130_fd_sc_hd__buf_1
XIB1 RST_N VSS VSS VDD VDD QRST sky130_fd_sc_hd__buf_1
XIB2 READY VSS VSS VDD VDD QRDY sky130_fd_sc_hd__buf_1
XIB7 POR_N VSS VSS VDD VDD QPOR sky130_fd_sc_hd__buf_1
XIB3 ZC_P  VSS VSS VDD VDD QZCP sky130_fd_sc_hd__buf_1
XIB4 ZC_N  VSS VSS VDD VDD QZCN sky130_fd_sc_hd__buf_1
XIB5 FLIP  VSS VSS VDD VDD QFLP sky130_fd_sc_hd__buf_1
XIB6 RES   VSS VSS VDD VDD QRES sky130_fd_sc_hd__buf_1
CWI0 CLK   VSS 6.5f
CWI1 RST_N VSS 6.5f
CWI2 READY VSS 6.5f
CWI7 POR_N VSS 6.5f
CWI3 ZC_P  VSS 6.5f
CWI4 ZC_N  VSS 6.5f
CWI5 FLIP  VSS 6.5f
CWI6 RES   VSS 6.5f
* fan-out behind each input buffer: the clock reaches about 30 flip-flops (3 fF each), the
* others a few gates
CFO0 QCLK VSS 95f
CFO1 QRST VSS 10f
CFO2 QRDY VSS 10f
CFO7 QPOR VSS 10f
CFO3 QZCP VSS 10f
CFO4 QZCN VSS 10f
CFO5 QFLP VSS 20f
CFO6 QRES VSS 10f

* ---- the logic
AIN [CLK RST_N READY POR_N ZC_P ZC_N FLIP RES] [DCLK DRST DRDY DPOR DZCP DZCN DFLP DRES]
+ kf_ctrl_adc
ALG [DCLK DRST DRDY DPOR DZCP DZCN DFLP DRES]
+ [DD5 DD4 DD3 DD2 DD1 DD0 DCAL DARM DKIL] kf_ctrl_vvp
AOUT [DD5 DD4 DD3 DD2 DD1 DD0 DCAL DARM DKIL] [OD5 OD4 OD3 OD2 OD1 OD0 OCAL OARM OKIL]
+ kf_ctrl_dac

* ---- outputs: the output buffers, driving the macro's nets
XOB0 OD0  VSS VSS VDD VDD DELAY0   sky130_fd_sc_hd__buf_1
XOB1 OD1  VSS VSS VDD VDD DELAY1   sky130_fd_sc_hd__buf_1
XOB2 OD2  VSS VSS VDD VDD DELAY2   sky130_fd_sc_hd__buf_1
XOB3 OD3  VSS VSS VDD VDD DELAY3   sky130_fd_sc_hd__buf_1
XOB4 OD4  VSS VSS VDD VDD DELAY4   sky130_fd_sc_hd__buf_1
XOB5 OD5  VSS VSS VDD VDD DELAY5   sky130_fd_sc_hd__buf_1
XOB6 OCAL VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1
XOB7 OARM VSS VSS VDD VDD ARMED    sky130_fd_sc_hd__buf_1
XOB8 OKIL VSS VSS VDD VDD KILL     sky130_fd_sc_hd__buf_1
.ends kf_ctrl

* logic thresholds at VDD/2 in, 0 to VDD out with 1 ns edges (an undefined bit at VDD/2)
.model kf_ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model kf_ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
