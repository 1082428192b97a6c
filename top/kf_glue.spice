* kf_glue
* FWD = not(ZC_P and ZC_N) closes S_OUT; TRIG = ZC_P and ZC_N and ARMED and FLIP_EN fires the
* one-shot on its rising edge; FLIP_G = FLIP and not KILL drives the flip switches; STRB =
* FLIP and not CAL_DONE strobes the residue comparator only while the search runs.
.subckt kf_glue ZC_P ZC_N ARMED FLIP_EN FLIP KILL CAL_DONE FWD TRIG FLIP_G STRB VDD VSS
XG1 ZC_P ZC_N VSS VSS VDD VDD FWD sky130_fd_sc_hd__nand2_1
XG2 ZC_P ZC_N ARMED FLIP_EN VSS VSS VDD VDD TRIG sky130_fd_sc_hd__and4_1
XG3 KILL FLIP VSS VSS VDD VDD FLIP_G sky130_fd_sc_hd__and2b_1
XG4 CAL_DONE FLIP VSS VSS VDD VDD STRB sky130_fd_sc_hd__and2b_1
* 3 fF on each output: its drain junctions and local wire (the kit's cell netlists carry none)
CJ1 FWD VSS 3f
CJ2 TRIG VSS 3f
CJ3 FLIP_G VSS 3f
CJ4 STRB VSS 3f
.ends kf_glue
