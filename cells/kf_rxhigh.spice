* kf_rxhigh: res_xhigh_po with its temperature coefficient restored.
*
* Why: the kit's res_xhigh_po body is a behavioural resistor (r = {... v(t1,t2) ...}, for its
* voltage coefficient). ngspice turns such a resistor into a behavioural source, and the
* .model resbody's tc1/tc2 are then silently ignored: a plain res_xhigh_po reads the same
* value at 0, 25 and 70 C. The kit states, about 25 C,
*     tc1 = -1.47e-3/K - 5e-7/K * rs      (rs = sheet value, 2000 ohm/sq at nom: -2.47e-3/K)
*     tc2 =  2.7e-6/K^2
* How: the kit device is kept as it is (corner res high/low, mismatch, voltage and substrate
* coefficients, end resistances, parasitic capacitance) and a series behavioural source adds
*     V_tc = V_kit * (tc1*(T-25) + tc2*(T-25)^2)
* so that V(R0,R1) = I * R_kit * (1 + tc1*(T-25) + tc2*(T-25)^2), which is the kit's own
* temperature law applied to the kit's own value. tc1 is taken from the same sheet parameter
* that sets the body (sw_sky130_fd_pr__res_xhigh_po_rs), so the corner's res high/low moves it
* as the kit states. `temper` is read inside the behavioural expression at run time (it does
* not work inside .param). The source is a voltage, not a resistor r = {R*(...)}, because
* that form is exactly zero at 25 C, which ngspice cannot solve. The source takes no current
* of its own and adds no node to SUB; the end (head) resistances, about 0.1 kohm, are given
* the body's coefficient, an error below 1e-4 for the lengths used here.
* Every xhigh resistor of the project is this wrapper: never instance res_xhigh_po directly.
* Check: tests/test_rxhigh_tc.py (values at 0 and 70 C against the stated coefficient).
*
* Ports: R0 R1 the resistor ends, SUB the substrate (VSS). Parameters w, l in um as in the kit
* (w = 0.35, 0.69, 1.41, 2.85 or 5.73).
.subckt kf_rxhigh R0 R1 SUB w=0.69 l=10
* the kit device, unchanged: every corner and mismatch term of the kit applies
xr R0 rtc SUB sky130_fd_pr__res_xhigh_po w={w} l={l}
* the restored temperature law, proportional to the kit device's own voltage:
* tc1 = -1.47e-3 - 5e-7*rs, tc2 = 2.7e-6, written out in the expression (a subcircuit .param
* that reads the kit's sheet parameter fails to parse in the kit's mismatch mode)
btc rtc R1 v = {v(R0,rtc)*((-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-25) + 2.7e-6*(temper-25)*(temper-25))}
.ends kf_rxhigh
