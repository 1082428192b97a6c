library ("ctrl_power_case") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__buf_1") {
        cell_leakage_power : 1.0;
        pin ("A") {
            capacitance : 0.002;
            internal_power () {
                rise_power ("power_inputs_1") { index_1("0.01, 1.5"); values("0.001, 0.0005"); }
                fall_power ("power_inputs_1") { index_1("0.01, 1.5"); values("0.002, 0.001"); }
            }
        }
        pin ("X") {
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") { index_1("0.01, 1.5"); index_2("0.0005, 0.1");
                    values("0.004, 0.010", "0.008, 0.006"); }
                fall_power ("power_outputs_1") { index_1("0.01, 1.5"); index_2("0.0005, 0.1");
                    values("0.020, 0.012", "0.015, 0.011"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 2.0;
        pin ("CLK") {
            capacitance : 0.0018;
            internal_power () {
                rise_power ("power_inputs_1") { index_1("0.01, 1.5"); values("0.016, 0.0155"); }
                fall_power ("power_inputs_1") { index_1("0.01, 1.5"); values("0.024, 0.025"); }
            }
        }
        pin ("D") { capacitance : 0.002; }
        pin ("RESET_B") { capacitance : 0.002; }
        pin ("Q") { }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 0.5;
        pin ("A") { capacitance : 0.002; }
        pin ("Y") { }
    }
}
