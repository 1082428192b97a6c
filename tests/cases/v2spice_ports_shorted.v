// Must fail: output y2 is an alias of output y; SPICE would need an ideal short.
module bad(a, y, y2);
  input a;
  output y;
  output y2;
  wire a;
  wire y;
  wire y2;
  sky130_fd_sc_hd__inv_1 u0 (
    .A(a),
    .Y(y)
  );
  assign y2 = y;
endmodule
