// Power-up test of kf_ctrl's gate-level netlist (the kit's cell models): RST_N and READY are
// high from time 0, as when VHIGH came first and RST_N rises with VDD, so only POR_N (kf_ref)
// can reset the registers. POR_N is low from time 0 and rises after TPOR, as the cell gives
// it; the bridge is idle (both comparators high), no flip. The registers start unknown, as
// the cell models power up, or (+deposit=FILE, one bit a line in the netlist's flip-flop
// order) hold the states loaded into each flip-flop at time 0 through its own inputs, with
// its reset input held off meanwhile (the state of a UDP cannot be set otherwise): the force
// and release lines come from deposit.svh, which tests/test_powerup.py writes from the
// netlist. Checked TPOR + four clock periods later: no unknown output, and the reset state
// (DELAY 32, CAL_DONE, ARMED and KILL low). +no_por holds POR_N high throughout: such a run
// must fail. Prints "ERROR ..." for each failed check and "RESULT errors=N" at the end.
`timescale 1ns / 1ps

module tb_powerup;
  localparam time TCLK = 250_000;  // 4 kHz
`ifdef TPOR_NS
  localparam time TPOR = `TPOR_NS;
`else
  // the shortest POR_N delay that benches/ref.sp gives: ff_hot, 70 C, VHIGH first, the
  // lowest of 10 mismatch samples (563 us from VDD reaching 1.62 V)
  localparam time TPOR = 563_000;
`endif

  logic clk = 1'b0;
  logic rst_n = 1'b1, ready = 1'b1;
  logic por_n;  // never low with +no_por, even at time 0
  logic zc_p = 1'b1, zc_n = 1'b1, flip = 1'b0, res = 1'b0;
  wire [5:0] delay;
  wire cal_done, armed, kill;

  kf_ctrl dut (.clk, .rst_n, .ready, .por_n, .zc_p, .zc_n, .flip, .res,
               .delay, .cal_done, .armed, .kill);

  always #(TCLK / 2) clk = ~clk;

  int errors = 0;

  task automatic fail(input string what);
    errors++;
    $display("ERROR t=%0t: %s", $time, what);
  endtask

  // the deposit (an initial block that reads +deposit=FILE), written from the netlist
  `include "deposit.svh"

  initial begin
    if ($test$plusargs("no_por")) por_n = 1'b1;
    else begin
      por_n = 1'b0;
      #(TPOR) por_n = 1'b1;
    end
  end

  initial begin
    #(TPOR + 4 * TCLK);
    if ((^{delay, cal_done, armed, kill}) === 1'bx)
      fail($sformatf("unknown output delay=%b cal_done=%b armed=%b kill=%b",
                     delay, cal_done, armed, kill));
    else if (delay !== 6'd32 || cal_done !== 1'b0 || armed !== 1'b0 || kill !== 1'b0)
      fail($sformatf("not the reset state: delay=%0d cal_done=%b armed=%b kill=%b",
                     delay, cal_done, armed, kill));
    $display("state delay=%b cal_done=%b armed=%b kill=%b", delay, cal_done, armed, kill);
    $display("RESULT errors=%0d", errors);
    $finish;
  end
endmodule
