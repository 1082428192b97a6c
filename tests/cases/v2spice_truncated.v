// Must fail: the netlist ends inside an instance.
module bad(a, y);
  input a;
  output y;
  wire a;
  wire y;
  sky130_fd_sc_hd__inv_1 u0 (
    .A(a),
