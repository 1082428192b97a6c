* kimflip: the whole macro. It only wires the leaf blocks (cells/), the glue (three cells of
* sky130_fd_sc_hd, top/kf_glue.spice) and the calibration logic kf_ctrl (rtl/kf_ctrl.sv,
* synthesised by `make` to build/rtl/kf_ctrl.v; the whole-macro benches co-simulate it
* through benches/cosim/kf_ctrl_cosim.spice). kimflip architecture, sections 2 and 3.
*
* Pins: piezo terminals VHAR_P, VHAR_N (VBF = VHAR_P - VHAR_N); LX, the inductor's far end
* (the inductor runs from VHAR_P to LX off the core); VRECT, the rectifier output; VHIGH,
* VDD, VSS supplies; CLK (4 kHz), RST_N, FLIP_EN inputs (VDD); DELAY[5:0], CAL_DONE outputs.
.subckt kimflip VHAR_P VHAR_N LX VRECT VHIGH VDD VSS CLK RST_N FLIP_EN
+ DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 CAL_DONE

XBR VHAR_P VHAR_N VRECT FWD VDD VSS kf_bridge
XZC VHAR_P VHAR_N ZC_P ZC_N FLIP IBZ VDD VSS kf_zcd
XOS TRIG DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 CAL_DONE FLIP IBOS VDD VSS kf_oneshot
XFS FLIP_G LX VHAR_P VHAR_N VRECT VHIGH VDD VSS kf_flipsw
XRS FLIP LX VHAR_N RES VHIGH VDD VSS kf_residue
XRF IBZ IBOS READY POR_N VHIGH VDD VSS kf_ref
XCT CLK RST_N READY POR_N ZC_P ZC_N FLIP RES DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5
+ CAL_DONE ARMED KILL VDD VSS kf_ctrl

* the glue: FWD into kf_bridge, TRIG into kf_oneshot, FLIP_G into kf_flipsw
XGL ZC_P ZC_N ARMED FLIP_EN FLIP KILL FWD TRIG FLIP_G VDD VSS kf_glue

* estimated wire loads between blocks (routing across the macro, about 100 um each)
CW1 FWD VSS 10f
CW2 TRIG VSS 10f
CW3 FLIP VSS 15f
CW4 FLIP_G VSS 10f
CW5 RES VSS 10f
CW6 ZC_P VSS 10f
CW7 ZC_N VSS 10f
.ends kimflip

.include top/kf_glue.spice
