module kf_ctrl(clk, d, q);
  input clk;
  input d;
  output q;
  sky130_fd_sc_hd__buf_1 _1_ (
    .A(clk),
    .X(n1)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(n1),
    .D(d),
    .Q(n2),
    .RESET_B(d)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(n1),
    .D(n2),
    .Q(n3),
    .RESET_B(d)
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(n3),
    .Y(q)
  );
endmodule
