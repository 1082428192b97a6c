* kimflip: the whole macro
.subckt kimflip VHAR_P VHAR_N LX VRECT VHIGH VDD VSS CLK RST_N FLIP_EN
+ DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 CAL_DONE

XBR VHAR_P VHAR_N VRECT FWD VDD VSS kf_bridge
XZC VHAR_P VHAR_N ZC_P ZC_N FLIP IBZ VDD VSS kf_zcd
XOS TRIG DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 CAL_DONE FLIP IBOS VDD VSS kf_oneshot
XFS FLIP_G LX VHAR_P VHAR_N VRECT VHIGH VDD VSS kf_flipsw
XRS STRB LX VHAR_N RES VHIGH VDD VSS kf_residue
XRF IBZ IBOS READY POR_N VHIGH VDD VSS kf_ref
XCT CLK RST_N READY POR_N ZC_P ZC_N FLIP RES DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5
+ CAL_DONE ARMED KILL VDD VSS kf_ctrl

* the glue: FWD into kf_bridge, TRIG into kf_oneshot, FLIP_G into kf_flipsw, STRB into kf_residue
XGL ZC_P ZC_N ARMED FLIP_EN FLIP KILL CAL_DONE FWD TRIG FLIP_G STRB VDD VSS kf_glue

* estimated wire loads between blocks (routing across the macro, about 100 um each)
CW1 FWD VSS 10f
CW2 TRIG VSS 10f
CW3 FLIP VSS 15f
CW4 FLIP_G VSS 10f
CW8 STRB VSS 10f
CW5 RES VSS 10f
CW6 ZC_P VSS 10f
CW7 ZC_N VSS 10f
.ends kimflip

.include top/kf_glue.spice
