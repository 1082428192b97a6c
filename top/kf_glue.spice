* kf_glue
* FWD = not(ZC_P and ZC_N) closes S_OUT; TRIG = ZC_P and ZC_N and ARMED and FLIP_EN fires the
* one-shot on its rising edge; FLIP_G = FLIP and not KILL drives the flip switches.
.subckt kf_glue ZC_P ZC_N ARMED FLIP_EN FLIP KILL FWD TRIG FLIP_G VDD VSS
XG1 ZC_P ZC_N VSS VSS VDD VDD FWD sky130_fd_sc_hd__nand2_1
XG2 ZC_P ZC_N ARMED FLIP_EN VSS VSS VDD VDD TRIG sky130_fd_sc_hd__and4_1
XG3 KILL FLIP VSS VSS VDD VDD FLIP_G sky130_fd_sc_hd__and2b_1
.ends kf_glue
