// Self-checking unit test of kf_ctrl, for the RTL and for the synthesised gate-level netlist.
// The bridge is scripted: each half cycle one low side conducts forward (its comparator
// low), then the current reverses (both comparators high), which triggers a flip when
// ARMED, as the glue does (TRIG = ZC_P & ZC_N & ARMED). The one-shot is a pulse whose
// width grows with DELAY; the residue comparator answers at the pulse's falling edge,
// early while DELAY <= a hidden best code, for both flip directions.
// Prints "ERROR ..." for each failed check and "RESULT errors=N decisions=M" at the end.
`timescale 1ns / 1ps

module tb_kf_ctrl;
  localparam time TCLK = 250_000;  // 4 kHz

  logic clk = 1'b0;
  logic rst_n, ready, flip;  // unknown until the reset is applied at 10 ns
  logic por_n = 1'b1;        // the VDD power-on reset, released (tested apart)
  logic zc_p = 1'b1, zc_n = 1'b1, res = 1'b0;
  wire [5:0] delay;
  wire cal_done, armed, kill;

  kf_ctrl dut (.clk, .rst_n, .ready, .por_n, .zc_p, .zc_n, .flip, .res,
               .delay, .cal_done, .armed, .kill);

  always #(TCLK / 2) clk = ~clk;

  int errors = 0;
  int decisions = 0;
  bit checking_x = 1'b0;
  time flip_fell = 0;
  bit flip_seen = 1'b0;

  task automatic fail(input string what);
    errors++;
    $display("ERROR t=%t: %s", $time, what);
  endtask

  // ---- continuous checks
  // no unknown output once the reset has been applied
  function automatic bit unknown_out;
    return (^{delay, cal_done, armed, kill}) === 1'bx;
  endfunction

  always @(delay, cal_done, armed, kill, posedge clk)
    if (checking_x && unknown_out())
      fail($sformatf("unknown output delay=%b cal_done=%b armed=%b kill=%b",
                     delay, cal_done, armed, kill));

  always @(negedge flip) begin
    flip_fell = $time;
    flip_seen = 1'b1;
  end

  // the code moves only between flips, and at least one clock period after a flip ended
  always @(delay) if (checking_x && rst_n && ready) begin
    if (flip) fail("DELAY changed while FLIP is high");
    else if (flip_seen && $time - flip_fell < TCLK)
      fail($sformatf("DELAY changed %0t ns after a flip ended", $time - flip_fell));
  end

  // TRIG (the glue's ZC_P & ZC_N & ARMED) may rise only at a scripted zero crossing: a rise
  // anywhere else would fire a flip back
  bit crossing = 1'b0;
  wire trig = zc_p & zc_n & armed;
  always @(posedge trig)
    if (checking_x && !crossing) fail("TRIG rose outside a zero crossing (a flip back)");

  // ---- the bridge, the glue and the one-shot, scripted
  int best = 0;          // hidden best code
  int side = 0;          // low side conducting forward: 0 = VHAR_N (dir 0), 1 = VHAR_P
  int exp_code = 32;     // the SAR as the specification states it
  int exp_bit = 5;
  bit stuck = 1'b0;      // next flip stays high (a one-shot that never ends)

  // pulse width of the one-shot model: 0.85 us + 57 ns a code (the architecture's range)
  function automatic time width(input logic [5:0] code);
    return 850 + 57 * code;
  endfunction

  function automatic void sar_step(input bit early);
    if (exp_bit < 0) return;
    if (!early) exp_code &= ~(1 << exp_bit);
    if (exp_bit > 0) exp_code |= 1 << (exp_bit - 1);
    exp_bit--;
  endfunction

  // forward conduction on the given side, for n clock edges, then the zero crossing at
  // `phase` ns after a clock edge; returns whether a flip fired
  task automatic half_cycle(input int s, input int n, input time phase, output bit fired);
    logic [5:0] code;
    bit early;
    side = s;
    if (s == 0) begin zc_n = 1'b0; zc_p = 1'b1; end
    else        begin zc_p = 1'b0; zc_n = 1'b1; end
    repeat (n) @(posedge clk);
    #(phase);
    // the current reverses: the conducting side's comparator rises, TRIG if armed
    crossing = 1'b1;
    if (s == 0) zc_n = 1'b1; else zc_p = 1'b1;
    fired = armed;
    #(1);
    crossing = 1'b0;
    if (!fired) return;
    #(20);
    flip = 1'b1;
    #(30);
    if (armed !== 1'b0) fail("ARMED not cleared at once by FLIP");
    code = delay;
    if (stuck) begin
      // a one-shot that does not end: KILL after the second clock edge with FLIP high
      @(posedge clk);
      #(1000);
      if (kill !== 1'b0) fail("KILL after one clock edge of FLIP");
      @(posedge clk);
      #(1000);
      if (kill !== 1'b1) fail("no KILL after two clock edges of FLIP");
      #(5000);
      res = $urandom;  // the residue of a killed flip means nothing
      flip = 1'b0;
      #(30);
      if (kill !== 1'b0) fail("KILL not cleared when FLIP fell");
      stuck = 1'b0;
    end else begin
      #(width(code) - 30);
      if (delay !== code) fail("DELAY changed during the flip");
      flip = 1'b0;
      // residue comparator: early while the code is at or below the best, for dir = side
      early = (code <= best);
      #(5);
      res = early ^ s;
      if (!cal_done) begin
        decisions++;
        sar_step(early);
      end
    end
    // after the flip the other side conducts forward within about 100 us
    #(100_000);
    if (s == 0) zc_p = 1'b0; else zc_n = 1'b0;
  endtask

  task automatic apply_reset_ready_low;
    ready = 1'b0;
    #(50);
    if (delay !== 6'b100000 || cal_done !== 1'b0 || armed !== 1'b0 || kill !== 1'b0)
      fail($sformatf("READY low does not reset at once: delay=%b cal_done=%b armed=%b kill=%b",
                     delay, cal_done, armed, kill));
  endtask

  task automatic check_code(input string when);
    if (delay !== exp_code[5:0])
      fail($sformatf("%s: DELAY=%0d, expected %0d", when, delay, exp_code));
    if (cal_done !== (exp_bit < 0))
      fail($sformatf("%s: CAL_DONE=%b after %0d decisions", when, cal_done, 5 - exp_bit));
  endtask

  // a whole calibration from reset: flips at varied clock phases until frozen, then two more
  task automatic calibrate(input int b, input int start_side);
    bit fired;
    int flips = 0;
    time phase;
    best = b;
    exp_code = 32;
    exp_bit = 5;
    side = start_side;
    for (int k = 0; k < 10; k++) begin
      // phases: inside the period, just before an edge, flips that span an edge
      phase = (k % 4 == 3) ? TCLK - 2_000 : (k % 4 == 2) ? TCLK - 5 : 37_000 * (k + 1) + 1_000;
      half_cycle(side, 6, phase, fired);
      if (!fired) fail($sformatf("code %0d: no flip on half cycle %0d", b, k));
      else flips++;
      repeat (4) @(posedge clk);
      #(1000);
      check_code($sformatf("best %0d, flip %0d", b, flips));
      side ^= 1;
    end
    if (delay !== b[5:0])
      fail($sformatf("frozen code %0d, hidden best %0d", delay, b));
    else
      $display("calibration: best %0d -> frozen %0d (start dir %0d)", b, delay, start_side);
  endtask

  task automatic leave_reset;
    rst_n = 1'b1;
    ready = 1'b1;
    @(posedge clk);
    #(1000);
    if (delay !== 6'b100000 || armed !== 1'b0) fail("left reset before the second clock edge");
    @(posedge clk);
    #(1000);
  endtask

  initial begin
    bit fired;
    $timeformat(-6, 1, " us", 10);
    // ---- reset with RST_N low, then with READY low
    #(10);
    rst_n = 1'b0;
    ready = 1'b0;
    flip = 1'b0;
    #(990);
    checking_x = 1'b1;
    if (unknown_out()) fail("unknown output in reset");
    if (delay !== 6'b100000 || cal_done || armed || kill) fail("wrong reset values (RST_N low)");
    rst_n = 1'b1;
    ready = 1'b0;
    // forward current and comparator activity must not arm while READY is low
    zc_n = 1'b0;
    repeat (8) @(posedge clk);
    #(1000);
    if (delay !== 6'b100000 || cal_done !== 1'b0 || armed !== 1'b0 || kill !== 1'b0)
      fail("not held in reset while READY is low");
    zc_n = 1'b1;
    leave_reset();

    // ---- arming needs two successive clock edges that see forward current
    repeat (2) @(posedge clk);
    #(TCLK - 10_000);
    zc_n = 1'b0;       // forward current seen by one clock edge only
    #(20_000);
    zc_n = 1'b1;
    repeat (6) @(posedge clk);
    #(1000);
    if (armed !== 1'b0) fail("ARMED after one clock edge of forward current");
    #(TCLK - 11_000);
    zc_n = 1'b0;       // seen by two successive edges (and held: the first calibration's
    #(TCLK + 20_000);  // forward half cycle)
    repeat (3) @(posedge clk);
    #(1000);
    if (armed !== 1'b1) fail("not ARMED after two clock edges of forward current");

    // ---- calibrations for hidden codes at both ends and in between, both start directions
    calibrate(45, 0);
    apply_reset_ready_low();
    leave_reset();
    calibrate(0, 1);
    apply_reset_ready_low();
    leave_reset();
    calibrate(63, 0);

    // ---- READY falls mid-calibration: immediate reset, then a clean calibration
    apply_reset_ready_low();
    leave_reset();
    best = 20;
    exp_code = 32;
    exp_bit = 5;
    half_cycle(1, 6, 90_000, fired);
    half_cycle(0, 6, 10_000, fired);
    repeat (4) @(posedge clk);
    check_code("two decisions before READY falls");
    apply_reset_ready_low();
    repeat (3) @(posedge clk);
    leave_reset();
    calibrate(20, 1);

    // ---- a flip that does not end: KILL, and no decision from it
    apply_reset_ready_low();
    leave_reset();
    best = 9;
    exp_code = 32;
    exp_bit = 5;
    side = 0;
    half_cycle(side, 6, 60_000, fired);  // one decision
    repeat (4) @(posedge clk);
    check_code("before the stuck flip");
    side ^= 1;
    stuck = 1'b1;
    half_cycle(side, 6, 60_000, fired);  // killed: no decision
    if (!fired) fail("the stuck flip did not fire");
    repeat (4) @(posedge clk);
    #(1000);
    check_code("after the stuck flip");
    side ^= 1;
    for (int k = 0; k < 6; k++) begin
      half_cycle(side, 6, 150_000 + 3_000 * k, fired);
      repeat (4) @(posedge clk);
      side ^= 1;
    end
    check_code("after the stuck flip and six more");
    if (delay !== 6'd9) fail($sformatf("frozen code %0d after a killed flip, expected 9", delay));

    // ---- after a flip, forward current at one clock edge only (chatter) does not arm
    half_cycle(side, 6, 40_000, fired);  // the flip clears ARMED
    zc_p = 1'b1;
    zc_n = 1'b1;
    @(posedge clk);
    #(TCLK - 10_000);
    zc_p = 1'b0;
    #(20_000);
    zc_p = 1'b1;
    repeat (5) @(posedge clk);
    if (armed !== 1'b0) fail("ARMED by one clock edge of forward current after a flip");

    $display("RESULT errors=%0d decisions=%0d", errors, decisions);
    $finish;
  end

`ifdef INJECT_X
  // the X check's own test: one unknown output for 10 ns, long after the reset
  initial begin
    #(5_000_000);
    force dut.cal_done = 1'bx;
    #(10);
    release dut.cal_done;
  end
`endif

  // a guard against a hung test
  initial begin
    #(2_000_000_000);
    $display("ERROR: timeout");
    $display("RESULT errors=%0d decisions=%0d", errors + 1, decisions);
    $finish;
  end
endmodule
