// Must fail: a cell that the kit does not have (a typing slip in the drive strength).
module bad(a, y);
  input a;
  output y;
  wire a;
  wire y;
  sky130_fd_sc_hd__inv_3 u0 (
    .A(a),
    .Y(y)
  );
endmodule
