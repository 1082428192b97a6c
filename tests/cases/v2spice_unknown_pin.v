// Must fail: inv_1 has pins A and Y; Z is not one of them.
module bad(a, y);
  input a;
  output y;
  wire a;
  wire y;
  sky130_fd_sc_hd__inv_1 u0 (
    .A(a),
    .Z(y)
  );
endmodule
