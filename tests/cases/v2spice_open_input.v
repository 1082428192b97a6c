// Must fail: input B of nand2_1 is not connected (a floating gate in SPICE).
module bad(a, y);
  input a;
  output y;
  wire a;
  wire y;
  sky130_fd_sc_hd__nand2_1 u0 (
    .A(a),
    .Y(y)
  );
endmodule
