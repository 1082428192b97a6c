// Hand-written gate-level netlist for tests/test_v2spice.py: a 2-bit register of
// nand(a, b[0]) and b[1], with an alias (assign), an escaped name, a tie cell with one
// output unused, and fill and tap cells that must be dropped.
module tiny(clk, rst_n, a, b, q);
  input clk;
  input rst_n;
  input a;
  input [1:0] b;
  output [1:0] q;
  wire clk;
  wire rst_n;
  wire a;
  wire [1:0] b;
  wire [1:0] q;
  wire nd;
  wire \d[0] ;
  wire hi;
  wire q1_int;
  sky130_fd_sc_hd__nand2_1 u_nand (
    .A(a),
    .B(b[0]),
    .Y(nd)
  );
  assign \d[0]  = nd;
  sky130_fd_sc_hd__dfrtp_1 u_q0 (
    .CLK(clk),
    .D(\d[0] ),
    .RESET_B(rst_n),
    .Q(q[0])
  );
  sky130_fd_sc_hd__dfrtp_1 u_q1 (
    .CLK(clk),
    .D(b[1]),
    .RESET_B(hi),
    .Q(q1_int)
  );
  assign q[1] = q1_int;
  sky130_fd_sc_hd__conb_1 u_tie (
    .HI(hi),
    .LO()
  );
  sky130_fd_sc_hd__fill_2 u_fill ();
  sky130_fd_sc_hd__tapvpwrvgnd_1 u_tap ();
endmodule
