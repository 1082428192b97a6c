// kf_ctrl: calibration logic of kimflip (the kimflip architecture, sections 3 and 4;
// design review findings R1 and R5).
//
// - Reset: held while RST_N, READY or POR_N is low; asserted asynchronously, released
//   through a two-flop synchroniser on CLK. POR_N is the VDD power-on reset (kf_ref: low
//   until VDD has been valid for two clock periods), so the registers start from reset
//   whichever supply comes first, even with RST_N and READY already high.
// - ZC_P, ZC_N come from continuous-time comparators: two-flop synchronisers each.
//   fwd = !(zc_p & zc_n) means forward current in the bridge.
// - ARMED rises when two successive clock edges see fwd = 1; FLIP clears it at once.
//   FLIP also flushes the fwd history (synchronisers and the previous sample), so both of
//   those edges sample the comparators after the flip: a pre-flip sample cannot arm a flip
//   back (R1). ARMED therefore rises three clock periods after the first edge that sees
//   forward current again: a flip at every crossing needs a half period of at least
//   five clock periods (1.25 ms at 4 kHz).
// - dir: which low side conducted forward last (0: ZC_N low, state A; 1: ZC_P low).
// - The flip pulse (0.8-4.4 us) is caught by a toggle flop on FLIP's falling edge, which
//   also captures dir for that flip. The toggle is synchronised and its change starts one
//   SAR decision: early = res ^ dir; early keeps the bit under test, late clears it, then
//   the next lower bit is set. Six decisions freeze the code and raise CAL_DONE. DELAY
//   changes only on CLK, at the third clock edge after the flip ended (2 to 3 periods
//   later; one more if the toggle's synchroniser resolves late), so never during a flip.
// - KILL rises when FLIP is high at two successive clock edges and falls when FLIP falls
//   (outside: FLIP_G = FLIP & !KILL). A killed flip makes no decision: its residue was
//   sampled long after the switches opened (R5).
module kf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       por_n,
    input  logic       zc_p,
    input  logic       zc_n,
    input  logic       flip,
    input  logic       res,
    output logic [5:0] delay,
    output logic       cal_done,
    output logic       armed,
    output logic       kill
);

  // ---- reset: asynchronous assertion, synchronised release
  logic       arst_n;  // RST_N, READY and POR_N
  logic [1:0] rsync;
  logic       rst_q_n;  // synchronised reset, low = in reset

  assign arst_n = rst_n & ready & por_n;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) rsync <= 2'b00;
    else         rsync <= {rsync[0], 1'b1};

  assign rst_q_n = rsync[1];

  // ---- comparator synchronisers and the fwd history, flushed by FLIP
  logic       fl_n;     // low in reset or while FLIP is high
  logic [1:0] zp_s, zn_s;
  logic       zp, zn;   // synchronised comparator outputs
  logic       fwd, fwd_q;

  assign fl_n = rst_q_n & ~flip;

  // Flushed to 1 (no forward current seen): the next two samples are taken after the flip.
  always_ff @(posedge clk or negedge fl_n)
    if (!fl_n) begin
      zp_s <= 2'b11;
      zn_s <= 2'b11;
    end else begin
      zp_s <= {zp_s[0], zc_p};
      zn_s <= {zn_s[0], zc_n};
    end

  assign zp  = zp_s[1];
  assign zn  = zn_s[1];
  assign fwd = ~(zp & zn);

  // ARMED = fwd at this edge and at the one before; cleared at once by FLIP.
  always_ff @(posedge clk or negedge fl_n)
    if (!fl_n) begin
      fwd_q <= 1'b0;
      armed <= 1'b0;
    end else begin
      fwd_q <= fwd;
      armed <= armed | (fwd & fwd_q);
    end

  // ---- dir: the low side that conducted forward last; held while neither does
  logic dir;

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n)  dir <= 1'b0;
    else if (!zn)  dir <= 1'b0;  // VHAR_N side forward: state A, VBF from > 0 to < 0
    else if (!zp)  dir <= 1'b1;  // VHAR_P side forward
    // both high: hold

  // ---- the flip caught on its falling edge, with its direction
  logic tog;    // toggles at the end of every flip
  logic dir_f;  // dir as it was when the flip ended

  always_ff @(negedge flip or negedge rst_q_n)
    if (!rst_q_n) begin
      tog   <= 1'b0;
      dir_f <= 1'b0;
    end else begin
      tog   <= ~tog;
      dir_f <= dir;
    end

  logic [2:0] tog_s;  // two synchroniser flops and the previous value
  logic       ended;  // one clock period after each flip's end has reached the clock domain

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) tog_s <= 3'b000;
    else          tog_s <= {tog_s[1:0], tog};

  assign ended = tog_s[2] ^ tog_s[1];

  // ---- KILL guard: FLIP high at two successive clock edges
  logic flip_q, flip_q2, killed;
  logic kl_n;

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      flip_q  <= 1'b0;
      flip_q2 <= 1'b0;
    end else begin
      flip_q  <= flip;
      flip_q2 <= flip_q;
    end

  assign kl_n = rst_q_n & flip;  // KILL falls with FLIP

  always_ff @(posedge clk or negedge kl_n)
    if (!kl_n) kill <= 1'b0;
    else       kill <= kill | flip_q;

  // killed remembers a killed flip until its end has been taken (no decision for it)
  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n)   killed <= 1'b0;
    else if (ended) killed <= 1'b0;
    else            killed <= killed | (flip_q & flip_q2);

  // ---- SAR over DELAY[5:0], MSB first
  logic [5:0] under;   // one-hot: the bit under test; all 0 once frozen
  logic       decide;
  logic       early;

  assign early  = res ^ dir_f;
  assign decide = ended & ~killed & ~cal_done;

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      delay    <= 6'b100000;
      under    <= 6'b100000;
      cal_done <= 1'b0;
    end else if (decide) begin
      // late clears the bit under test; the next lower bit is set for its own test
      delay    <= (delay & ~(under & {6{~early}})) | (under >> 1);
      under    <= under >> 1;
      cal_done <= under[0];
    end

endmodule
