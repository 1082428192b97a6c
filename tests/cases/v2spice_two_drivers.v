// Must fail: two inverters drive one net.
module bad(a, y);
  input a;
  output y;
  wire a;
  wire y;
  sky130_fd_sc_hd__inv_1 u0 (
    .A(a),
    .Y(y)
  );
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a),
    .Y(y)
  );
endmodule
