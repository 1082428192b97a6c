* kf_oneshot's device kinds, one subcircuit each
.subckt kf_dev_p D G S B
xp D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends
.subckt kf_dev_n D G S B
xn D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends
.subckt kf_dev_c TOP BOT
xc TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt kf_dev_rx R0 R1 SUB
xr R0 R1 SUB sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends
.subckt kf_dev_rh R0 R1 SUB
xr R0 R1 SUB sky130_fd_pr__res_high_po w=0.35 l=10
.ends
.subckt kf_dev_inv A Y VDD VSS
x1 A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
.ends
