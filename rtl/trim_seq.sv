// BONIQ trim_seq: duty, then skew, of qdiv, by successive approximation on the chopped detectors
// (design review R2, R16; case 2 of the second review).
//
// Each trim finds, in each chop state separately, the code where its comparator flips, and takes
// the mean of the two codes: each flip code lies at the divider's error plus or minus the detector
// and comparator offset, so the mean cancels the offset. (Summing equal counts of decisions of both
// chop states instead ties for every error smaller than the offset: a dead zone as wide as the
// offset.) Duty of I and of Q run side by side (duty_det on I and on Q share chop_d and the
// comparator clock); skew runs after them, on iq_det (chop_q), since duty leaks into the I-Q
// edge spacing (R3).
// Codes are signed: duty -(2^DUTY_W-1)..+(2^DUTY_W-1), magnitude on one side of the current DAC
// (+: pulled from the n leg, which raises the p leg's duty); skew -(2^SKEW_W-1)..+(2^SKEW_W-1),
// the load of Q minus the load of I (+: Q later). The search runs in offset binary over
// DUTY_W+1 (SKEW_W+1) bits; its lowest code is clipped to the range.
// Decisions: a comparator reads 1 when its detector's op is above on: duty above 50 % (duty_det)
// or Q lagging more than 90 degrees (iq_det) with chop 0, the sign flipped with chop 1. So the
// code is too high when cmp XOR chop; the trial bit is then cleared.
// Range (design review R33): a search that ends on an end word in either chop state (every trial
// too high: word 0, the lowest code still too high; none too high: the top word) found no flip
// inside the range: the divider's error plus that chop state's offset lies beyond the trim. The
// mean of the two would then still carry the offset, so the trim failed: fail_o[0] (duty of I or
// Q) or fail_o[1] (skew) rises when the search ends, and done_o (trimmed) does not.
// Word sizes (architecture, duty and quadrature budgets): duty at about 0.1 % a code over at
// least +-4 %, 40 codes a side: DUTY_W = 6 (+-63 codes); skew at most 0.35 degree a code over at
// least +-8 degrees: SKEW_W = 6 holds +-8 degrees down to 0.127 degree a code (the bench's qdiv
// has 0.15), where 5 bits would need 0.26.
// Timing: after a chop or code change SETTLE clk_log (the RC average settles in 20-27 ns, at
// least 4 clk_log); then ck_cmp_o is high for one clk_log, and the comparator outputs are read
// through two flops CMP_WAIT clk_log later. Each trial takes the majority of NVOTE decisions, so
// that the comparator's noise moves a flip code less.

module trim_seq #(
  parameter int unsigned DUTY_W   = 6,    // duty DAC magnitude bits a side (pi/ni/pq/nq)
  parameter int unsigned SKEW_W   = 6,    // skew load bits a phase (si/sq)
  parameter int unsigned SETTLE   = 8,    // clk_log after a change (64 ns)
  parameter int unsigned CMP_WAIT = 3,    // clk_log from ck_cmp rising to the read
  parameter int unsigned NVOTE    = 3,    // decisions a trial (odd)
  localparam int unsigned DutyCw  = DUTY_W + 1,
  localparam int unsigned SkewCw  = SKEW_W + 1
) (
  input  logic                     clk_i,
  input  logic                     rst_ni,
  input  logic                     start_i,      // pulse: trim from the start
  input  logic                     cmp_di_i,     // duty_det on I, through cmp
  input  logic                     cmp_dq_i,     // duty_det on Q
  input  logic                     cmp_iq_i,     // iq_det
  output logic                     chop_d_o,
  output logic                     chop_q_o,
  output logic                     ck_cmp_o,
  output logic signed [DutyCw-1:0] duty_i_o,
  output logic signed [DutyCw-1:0] duty_q_o,
  output logic signed [SkewCw-1:0] skew_o,
  output logic                     busy_o,
  output logic                     done_o,       // level: both trims done, each flip in range
  output logic [1:0]               fail_o        // level: [0] duty, [1] skew ended on an end word
);

  localparam int unsigned UW     = (DutyCw > SkewCw) ? DutyCw : SkewCw;  // search word
  localparam int unsigned TimerW = 8;
  localparam int unsigned BitW   = $clog2(UW);

  typedef enum logic [2:0] {
    TIdle, TSettle, TClock, TWait, TDecide, TDone
  } tstate_e;

  tstate_e           st_d, st_q;
  logic              skew_ph_d, skew_ph_q;     // 0: duty, 1: skew
  logic              chop_d, chop_q;
  logic [BitW-1:0]   bit_d, bit_q;
  logic [TimerW-1:0] timer_d, timer_q;
  logic [UW-1:0]     ui_d, ui_q, uq_d, uq_q;   // trial words (duty I, duty Q; skew in ui)
  logic [UW-1:0]     fi0_d, fi0_q, fq0_d, fq0_q;   // flip words found with chop 0
  logic signed [DutyCw-1:0] di_d, di_q, dq_d, dq_q;
  logic signed [SkewCw-1:0] sk_d, sk_q;
  logic              done_d, done_q;
  logic [1:0]        fail_d, fail_q;           // an end word found: [0] duty, [1] skew
  logic [1:0]        sdi_q, sdq_q, siq_q;      // comparator synchronisers
  logic              ck_q;                     // comparator clock, from a flop
  localparam int unsigned VoteW = $clog2(NVOTE + 1);
  logic [VoteW-1:0]  nv_d, nv_q, vi_d, vi_q, vq_d, vq_q;   // decisions taken, too-high votes

  // Offset-binary word to a signed code, the lowest word clipped to the range.
  function automatic logic signed [DutyCw-1:0] to_duty(input logic [UW-1:0] u);
    logic signed [DutyCw:0] c;
    c = $signed({1'b0, u[DutyCw-1:0]}) - $signed((DutyCw+1)'(1 << DUTY_W));
    if (c < -$signed((DutyCw+1)'((1 << DUTY_W) - 1))) begin
      c = -$signed((DutyCw+1)'((1 << DUTY_W) - 1));
    end
    return c[DutyCw-1:0];
  endfunction

  function automatic logic signed [SkewCw-1:0] to_skew(input logic [UW-1:0] u);
    logic signed [SkewCw:0] c;
    c = $signed({1'b0, u[SkewCw-1:0]}) - $signed((SkewCw+1)'(1 << SKEW_W));
    if (c < -$signed((SkewCw+1)'((1 << SKEW_W) - 1))) begin
      c = -$signed((SkewCw+1)'((1 << SKEW_W) - 1));
    end
    return c[SkewCw-1:0];
  endfunction

  // Mean of two flip words: each crossing lies in [u, u+1), so the estimate is (a+b+1)/2,
  // rounded to the nearest code (half up).
  localparam int unsigned UMax = (1 << UW) - 1;
  function automatic logic [UW-1:0] mean(input logic [UW-1:0] a, input logic [UW-1:0] b);
    int unsigned m;
    m = (32'(a) + 32'(b) + 32'd2) >> 1;
    return (m > UMax) ? UW'(UMax) : UW'(m);
  endfunction

  // A search word at either end of its width: no flip inside the range.
  function automatic logic at_end(input logic [UW-1:0] u, input int unsigned w);
    logic [UW-1:0] top;
    top = UW'((1 << w) - 1);
    return (u == '0) || ((u & top) == top);
  endfunction

  logic [BitW-1:0] top_bit;
  assign top_bit = skew_ph_q ? BitW'(SkewCw - 1) : BitW'(DutyCw - 1);

  logic too_hi_i, too_hi_q;
  assign too_hi_i = (skew_ph_q ? siq_q[1] : sdi_q[1]) ^ chop_q;
  assign too_hi_q = sdq_q[1] ^ chop_q;

  always_comb begin
    st_d      = st_q;
    skew_ph_d = skew_ph_q;
    chop_d    = chop_q;
    bit_d     = bit_q;
    timer_d   = timer_q;
    ui_d      = ui_q;
    uq_d      = uq_q;
    fi0_d     = fi0_q;
    fq0_d     = fq0_q;
    di_d      = di_q;
    dq_d      = dq_q;
    sk_d      = sk_q;
    done_d    = done_q;
    fail_d    = fail_q;
    nv_d      = nv_q;
    vi_d      = vi_q;
    vq_d      = vq_q;

    unique case (st_q)
      TIdle, TDone: begin
      end
      TSettle: begin
        if (timer_q == '0) begin
          st_d = TClock;
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end
      TClock: begin
        timer_d = TimerW'(CMP_WAIT - 1);
        st_d    = TWait;
      end
      TWait: begin
        if (timer_q == '0) begin
          vi_d = vi_q + VoteW'(too_hi_i);
          vq_d = vq_q + VoteW'(too_hi_q);
          nv_d = nv_q + 1'b1;
          if (nv_q == VoteW'(NVOTE - 1)) begin
            st_d = TDecide;
          end else begin
            st_d = TClock;
          end
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end
      TDecide: begin
        nv_d = '0;
        vi_d = '0;
        vq_d = '0;
        if (32'(vi_q) * 2 > NVOTE) begin
          ui_d[bit_q] = 1'b0;
        end
        if (32'(vq_q) * 2 > NVOTE) begin
          uq_d[bit_q] = 1'b0;
        end
        timer_d = TimerW'(SETTLE - 1);
        st_d    = TSettle;
        if (bit_q != '0) begin
          bit_d              = bit_q - 1'b1;
          ui_d[bit_q - 1'b1] = 1'b1;
          uq_d[bit_q - 1'b1] = 1'b1;
        end else if (!chop_q) begin
          // chop 0 done: keep its flip words, search again with chop 1
          if (!skew_ph_q) begin
            fail_d[0] = fail_q[0] || at_end(ui_d, DutyCw) || at_end(uq_d, DutyCw);
          end else begin
            fail_d[1] = fail_q[1] || at_end(ui_d, SkewCw);
          end
          fi0_d  = ui_d;
          fq0_d  = uq_d;
          chop_d = 1'b1;
          bit_d  = top_bit;
          ui_d   = UW'(1) << top_bit;
          uq_d   = UW'(1) << top_bit;
        end else if (!skew_ph_q) begin
          // duty done: the mean of both chop states, then skew from chop 0
          fail_d[0] = fail_q[0] || at_end(ui_d, DutyCw) || at_end(uq_d, DutyCw);
          di_d      = to_duty(mean(fi0_q, ui_d));
          dq_d      = to_duty(mean(fq0_q, uq_d));
          skew_ph_d = 1'b1;
          chop_d    = 1'b0;
          bit_d     = BitW'(SkewCw - 1);
          ui_d      = UW'(1) << (SkewCw - 1);
          uq_d      = '0;
        end else begin
          sk_d      = to_skew(mean(fi0_q, ui_d));
          fail_d[1] = fail_q[1] || at_end(ui_d, SkewCw);
          chop_d    = 1'b0;
          done_d    = !(fail_q[0] || fail_q[1] || at_end(ui_d, SkewCw));
          st_d   = TDone;
        end
      end
      default: st_d = TIdle;
    endcase

    if (start_i) begin
      skew_ph_d = 1'b0;
      chop_d    = 1'b0;
      bit_d     = BitW'(DutyCw - 1);
      ui_d      = UW'(1) << (DutyCw - 1);
      uq_d      = UW'(1) << (DutyCw - 1);
      di_d      = '0;
      dq_d      = '0;
      sk_d      = '0;
      done_d    = 1'b0;
      fail_d    = '0;
      nv_d      = '0;
      vi_d      = '0;
      vq_d      = '0;
      timer_d   = TimerW'(SETTLE - 1);
      st_d      = TSettle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q      <= TIdle;
      skew_ph_q <= 1'b0;
      chop_q    <= 1'b0;
      bit_q     <= '0;
      timer_q   <= '0;
      ui_q      <= '0;
      uq_q      <= '0;
      fi0_q     <= '0;
      fq0_q     <= '0;
      di_q      <= '0;
      dq_q      <= '0;
      sk_q      <= '0;
      done_q    <= 1'b0;
      fail_q    <= '0;
      sdi_q     <= '0;
      sdq_q     <= '0;
      siq_q     <= '0;
      ck_q      <= 1'b0;
      nv_q      <= '0;
      vi_q      <= '0;
      vq_q      <= '0;
    end else begin
      st_q      <= st_d;
      skew_ph_q <= skew_ph_d;
      chop_q    <= chop_d;
      bit_q     <= bit_d;
      timer_q   <= timer_d;
      ui_q      <= ui_d;
      uq_q      <= uq_d;
      fi0_q     <= fi0_d;
      fq0_q     <= fq0_d;
      di_q      <= di_d;
      dq_q      <= dq_d;
      sk_q      <= sk_d;
      done_q    <= done_d;
      fail_q    <= fail_d;
      sdi_q     <= {sdi_q[0], cmp_di_i};
      sdq_q     <= {sdq_q[0], cmp_dq_i};
      siq_q     <= {siq_q[0], cmp_iq_i};
      ck_q      <= (st_d == TClock);
      nv_q      <= nv_d;
      vi_q      <= vi_d;
      vq_q      <= vq_d;
    end
  end

  // While searching, the trial codes drive qdiv; otherwise the results.
  logic searching;
  assign searching = (st_q == TSettle) || (st_q == TClock) || (st_q == TWait) || (st_q == TDecide);

  always_comb begin
    duty_i_o = di_q;
    duty_q_o = dq_q;
    skew_o   = sk_q;
    if (searching && !skew_ph_q) begin
      duty_i_o = to_duty(ui_q);
      duty_q_o = to_duty(uq_q);
    end else if (searching) begin
      skew_o   = to_skew(ui_q);
    end
  end

  assign chop_d_o = chop_q && !skew_ph_q;
  assign chop_q_o = chop_q && skew_ph_q;
  assign ck_cmp_o = ck_q;
  assign busy_o   = searching;
  assign done_o   = done_q;
  assign fail_o   = fail_q;

endmodule
