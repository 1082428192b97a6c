// Must fail: a constant on a pin (constants come from tie cells).
module bad(a, y);
  input a;
  output y;
  wire a;
  wire y;
  sky130_fd_sc_hd__nand2_1 u0 (
    .A(a),
    .B(1'b1),
    .Y(y)
  );
endmodule
