// kf_ctrl in the whole-macro benches: the gate-level netlist that yosys writes
// (build/rtl/kf_ctrl.v) inside ngspice's d_cosim, with the progress lines of a long run.
//
// d_cosim takes one input vector and one output vector in this module's port order, a bus
// MSB first: [clk rst_n ready por_n zc_p zc_n flip res] [delay5 ... delay0 cal_done armed kill].
// Printed to the run's log (never as "name = number", which the sign-off would judge):
//   ctrl: progress T ms, code C, cal_done D, flips F    once every simulated millisecond
//   ctrl: flip F ends at T us                           at each falling edge of FLIP
//   ctrl: code C at T us, cal_done D                    whenever DELAY or CAL_DONE has changed
// The time unit is 10 ns, as the kit's cell models are compiled here (the Makefile).
`timescale 10ns / 10ns
module kf_ctrl_cosim (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       ready,
    input  wire       por_n,
    input  wire       zc_p,
    input  wire       zc_n,
    input  wire       flip,
    input  wire       res,
    output wire [5:0] delay,
    output wire       cal_done,
    output wire       armed,
    output wire       kill
);

  kf_ctrl u_ctrl (
      .clk(clk), .rst_n(rst_n), .ready(ready), .por_n(por_n), .zc_p(zc_p), .zc_n(zc_n), .flip(flip),
      .res(res), .delay(delay), .cal_done(cal_done), .armed(armed), .kill(kill)
  );

  integer flips = 0;
  integer ms = 0;

  always @(negedge flip) begin
    flips = flips + 1;
    $display("ctrl: flip %0d ends at %0.3f us", flips, $realtime / 100.0);
  end

  // DELAY and CAL_DONE change only at clock edges: read them 100 ns after each one
  reg [6:0] shown = 7'bx;
  always @(posedge clk) begin
    #10;
    if ({cal_done, delay} !== shown) begin
      shown = {cal_done, delay};
      $display("ctrl: code %0d at %0.3f us, cal_done %b", delay, $realtime / 100.0, cal_done);
    end
  end

  always begin
    #100000;
    ms = ms + 1;
    $display("ctrl: progress %0d ms, code %0d, cal_done %b, flips %0d", ms, delay, cal_done,
             flips);
  end

endmodule
