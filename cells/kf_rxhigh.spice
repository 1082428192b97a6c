* kf_rxhigh: res_xhigh_po with its temperature coefficient restored
.subckt kf_rxhigh R0 R1 SUB w=0.69 l=10
* the kit device, unchanged: every corner and mismatch term of the kit applies
xr R0 rtc SUB sky130_fd_pr__res_xhigh_po w={w} l={l}
* the restored temperature law, proportional to the kit device's own voltage:
* tc1 = -1.47e-3 - 5e-7*rs, tc2 = 2.7e-6, written out in the expression (a subcircuit .param
* that reads the kit's sheet parameter fails to parse in the kit's mismatch mode)
btc rtc R1 v = {v(R0,rtc)*((-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-25) + 2.7e-6*(temper-25)*(temper-25))}
.ends kf_rxhigh
