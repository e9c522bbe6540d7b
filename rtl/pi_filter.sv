// BONIQ pi_filter: the loop filter of the bang-bang PLL, in the clk_log domain (ref/2, 125 MHz).
//
// Two error sources, chosen by cnt_mode_i:
//  - count pull-in (cnt_mode_i = 1): the unwrapped count error, i.e. the DCO/4 edges since the
//    hand-off minus 16 a clk_log (8 a reference cycle). It is built from div8's Johnson state,
//    sampled once a clk_log: 16 edges a clk_log are 0 mod 8, so the state step mod 8, read as a
//    signed number (-4..+3), is the count error of that cycle (exact within +-25 % of 8 GHz).
//    The error register is wide enough never to wrap and is never clamped.
//  - bang-bang (cnt_mode_i = 0): two decisions a clk_log, bb_i[1] (earlier) and bb_i[0] (later);
//    bb = 1 means fb early (the DCO fast), so the code rises (every bank bit at 1 lowers the
//    frequency). Each decision counts +1 (bb = 1) or -1 (bb = 0).
//
// The filter state is the integral word: the tib integer (0..64) and a 16-bit fraction (Q.16).
//   integral += KI * error                      (clamped to 0..64.0)
//   sum       = integral + KP * error           (clamped to 0..64.0)
//   tib_o     = integer part of sum, frac_o = its fraction (to mash111)
// Gains: proportional in eighths of a tib step (_Q3), integral as 2^-SHIFT tib steps.
// In bang-bang the proportional step is KP for two equal decisions and 0 for two unequal ones;
// the integral moves 2^-SHIFT a decision. narrow_i picks the narrow (tracking) gear; slew_i
// (before the wide gear, after a release) the slew gear: KP_SLEW and the integral held, so that
// the release's landing is pulled in at a fixed rate with the count pull-in's frequency kept
// (narrow_i is low then).
// Latency: the decisions present at a clk_log edge set tib_o at that same edge (one register).
// Control from the sequencer (boniq_ctrl; boniq_cosim ties them off): hold_i freezes the integral
// and puts out the integral alone (no proportional term), so the codes hold; load_i replaces the
// integral by load_word_i in this cycle (this cycle's integral step and proportional term are
// still added), for a fresh start at mid code and for the re-centre of recentre. The count path
// runs in every mode: cnt_step_o is the synchronised state step of this cycle mod 8 (unsigned,
// 0 until the synchroniser holds real states), for the band search and the lock detector.

module pi_filter #(
  parameter int unsigned TIB_PRESET      = 32,      // integral integer after reset
  parameter int unsigned FRAC_PRESET     = 32768,   // integral fraction after reset (Q.16)
  parameter int unsigned KP_WIDE_Q3      = 32,      // 4 tib steps: bang-bang pull-in after hand-off
  parameter int unsigned KI_WIDE_SHIFT   = 4,       // 2^-4 tib steps a decision
  parameter int unsigned KP_NARROW_Q3    = 8,       // 1 tib step: tracking (<= 1.4 for jitter)
  parameter int unsigned KI_NARROW_SHIFT = 8,       // 2^-8 tib steps a decision
  parameter int unsigned KP_CNT_Q3       = 128,     // 16 tib steps a count: count pull-in
  parameter int unsigned KP_SLEW_Q3      = 256,     // 32 tib steps: 8 MHz, 8 ps a clk_log at 8 GHz
  parameter int unsigned KI_CNT_SHIFT    = 1,       // 2^-1 tib steps a count a clk_log
  localparam int unsigned FracW          = 16,      // fraction bits of the integral word
  localparam int unsigned TibW           = 7        // tib integer bits: codes 0..64
) (
  input  logic                 clk_i,        // clk_log
  input  logic                 rst_ni,
  input  logic                 cnt_mode_i,   // 1: count pull-in, 0: bang-bang
  input  logic                 narrow_i,     // bang-bang gear: 1 narrow, 0 wide
  input  logic                 slew_i,       // bang-bang slew gear (integral held)
  input  logic [1:0]           bb_i,         // [1] earlier decision, [0] later decision
  input  logic [3:0]           cnt_state_i,  // div8 Johnson state, asynchronous to clk_i
  input  logic                 hold_i,       // 1: integral frozen, output = integral
  input  logic                 load_i,       // 1: integral := load_word_i (+ this cycle's step)
  input  logic [TibW+FracW-1:0] load_word_i, // integral word to load (Q.16 tib steps)
  output logic [TibW-1:0]      tib_o,        // 0..64
  output logic [FracW-1:0]     frac_o,       // to mash111
  output logic [TibW+FracW-1:0] integ_o,     // integral word (Q.16 tib steps)
  output logic [2:0]           cnt_step_o,   // synchronised state step mod 8 this cycle
  output logic signed [15:0]   cnt_err_o     // unwrapped count error of this count pull-in
);

  // Internal arithmetic: signed, wide enough for the clamped integral, the largest proportional
  // term (127 counts x 16 steps x 2^16) and their sum without overflow.
  localparam int unsigned TibMax   = 64;     // number of tib pairs
  localparam int unsigned CntErrW  = 16;     // unwrapped count error: +-32767 counts, > 60 us at +-25 %
  localparam int unsigned CntUseW  = 8;      // count error as the gains use it: +-127 counts
  localparam int unsigned AccW     = 32;
  localparam int unsigned JohnW    = 4;      // Johnson state bits
  localparam int unsigned PosW     = 3;      // position of an 8-state Johnson counter
  localparam int unsigned Q3Shift  = 3;      // _Q3 gains are in eighths of a step
  localparam int unsigned SyncN    = 2;      // synchroniser flops on the Johnson state
  localparam logic signed [AccW-1:0] WordMax = AccW'(TibMax) <<< FracW;  // 64.0 in Q.16
  localparam logic signed [AccW-1:0] CntUseMax = (AccW'(1) <<< (CntUseW - 1)) - 1;

  // ---------------------------------------------------------------------------------------------
  // Count path: two-flop synchroniser (the Johnson code changes one bit a step), decode, step.
  logic [JohnW-1:0] sync1_q, sync2_q;
  logic [SyncN:0]   vld_q;      // a 1 walks in after reset: sync1, sync2 and pos_q hold real states
  logic [PosW-1:0]  pos_d, pos_q;
  logic signed [PosW-1:0]    step;       // state step mod 8, read signed: count error this cycle
  logic signed [CntErrW-1:0] cnt_err_d, cnt_err_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync1_q <= '0;
      sync2_q <= '0;
      vld_q   <= '0;
    end else begin
      sync1_q <= cnt_state_i;
      sync2_q <= sync1_q;
      vld_q   <= {vld_q[SyncN-1:0], 1'b1};
    end
  end

  // Johnson state to position: 0000 0001 0011 0111 1111 1110 1100 1000 -> 0..7.
  always_comb begin
    unique case (sync2_q)
      4'b0000: pos_d = 3'd0;
      4'b0001: pos_d = 3'd1;
      4'b0011: pos_d = 3'd2;
      4'b0111: pos_d = 3'd3;
      4'b1111: pos_d = 3'd4;
      4'b1110: pos_d = 3'd5;
      4'b1100: pos_d = 3'd6;
      4'b1000: pos_d = 3'd7;
      default: pos_d = pos_q;   // not a Johnson state: hold (counts no step)
    endcase
  end

  // No step until pos_q holds a sampled state: the first state after reset is not a count.
  assign step = vld_q[SyncN] ? signed'(pos_d - pos_q) : '0;

  always_comb begin
    if (cnt_mode_i) begin
      cnt_err_d = cnt_err_q + CntErrW'(step);
    end else begin
      cnt_err_d = '0;           // the next count pull-in starts its count afresh
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pos_q     <= '0;
      cnt_err_q <= '0;
    end else begin
      pos_q     <= pos_d;
      cnt_err_q <= cnt_err_d;
    end
  end

  // ---------------------------------------------------------------------------------------------
  // Error terms in Q.16 tib steps.
  logic signed [AccW-1:0] cnt_use;     // count error, limited to +-127 for the gain products only
  logic signed [AccW-1:0] bb_sum;      // sum of the two decisions: -2, 0 or +2
  logic signed [AccW-1:0] prop, int_step;

  always_comb begin
    cnt_use = AccW'(cnt_err_d);
    if (cnt_use > CntUseMax) begin
      cnt_use = CntUseMax;
    end else if (cnt_use < -CntUseMax) begin
      cnt_use = -CntUseMax;
    end
  end

  assign bb_sum = (bb_i[1] ? AccW'(1) : -AccW'(1)) + (bb_i[0] ? AccW'(1) : -AccW'(1));

  always_comb begin
    if (cnt_mode_i) begin
      prop     = (cnt_use * signed'(AccW'(KP_CNT_Q3))) <<< (FracW - Q3Shift);
      int_step = cnt_use <<< (FracW - KI_CNT_SHIFT);
    end else if (slew_i) begin
      prop     = (bb_sum * signed'(AccW'(KP_SLEW_Q3))) <<< (FracW - Q3Shift - 1);
      int_step = '0;
    end else if (narrow_i) begin
      prop     = (bb_sum * signed'(AccW'(KP_NARROW_Q3))) <<< (FracW - Q3Shift - 1);  // /2: two decisions
      int_step = bb_sum <<< (FracW - KI_NARROW_SHIFT);
    end else begin
      prop     = (bb_sum * signed'(AccW'(KP_WIDE_Q3))) <<< (FracW - Q3Shift - 1);
      int_step = bb_sum <<< (FracW - KI_WIDE_SHIFT);
    end
  end

  // ---------------------------------------------------------------------------------------------
  // Integral and output word.
  logic signed [AccW-1:0]    integ_d, integ_q, sum;
  logic [TibW+FracW-1:0]     word_d, word_q;

  function automatic logic signed [AccW-1:0] clamp_word(input logic signed [AccW-1:0] value);
    if (value < 0) begin
      return '0;
    end else if (value > WordMax) begin
      return WordMax;
    end else begin
      return value;
    end
  endfunction

  logic signed [AccW-1:0] integ_base;

  always_comb begin
    if (load_i) begin
      integ_base = AccW'(load_word_i);
    end else begin
      integ_base = integ_q;
    end
  end

  always_comb begin
    if (hold_i) begin
      integ_d = integ_base;
      sum     = integ_base;
    end else begin
      integ_d = clamp_word(integ_base + int_step);
      sum     = clamp_word(integ_d + prop);
    end
  end

  assign word_d  = sum[TibW+FracW-1:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_q <= (AccW'(TIB_PRESET) <<< FracW) + AccW'(FRAC_PRESET);
      word_q  <= (TibW+FracW)'((AccW'(TIB_PRESET) <<< FracW) + AccW'(FRAC_PRESET));
    end else begin
      integ_q <= integ_d;
      word_q  <= word_d;
    end
  end

  assign tib_o      = word_q[TibW+FracW-1:FracW];
  assign frac_o     = word_q[FracW-1:0];
  assign integ_o    = integ_q[TibW+FracW-1:0];
  assign cnt_step_o = vld_q[SyncN] ? (pos_d - pos_q) : '0;
  assign cnt_err_o  = cnt_err_q;

  // The clamped sum never exceeds 64.0, so its upper bits are always zero.
  logic unused_sum;
  assign unused_sum = ^sum[AccW-1:TibW+FracW];

endmodule
