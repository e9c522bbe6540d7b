// BONIQ band_search: the pvt and acq band search by counting DCO/4 edges, with the checks of
// design review R8, and the owner of the pvt, acq and amp codes.
//
// Counting: cnt_step_i is div8's synchronised Johnson state step of one clk_log, mod 8 (from
// pi_filter's synchroniser). A clk_log holds 16 DCO/4 edges at target, 0 mod 8, so the step read
// in the window STEP_LO..STEP_LO+7 is the count error of that cycle: exact while a clk_log holds
// 16+STEP_LO to 16+STEP_LO+7 edges. STEP_LO = -3 reads 13..20 edges, which holds the whole
// oscillator range (6.9-9.4 GHz: 13.5-19.3 edges a clk_log over 243.75-256.25 MHz).
//
// Order: pvt binary search (6 trials, MSB first, PVT_WIN clk_log each), then acq binary search
// (6 trials, windows ACQ_WIN0..5: 0.13, 0.25, 0.5, 1, 1, 1 us). A bank bit at 1 adds capacitance
// (lowers the frequency), so a trial bit is kept when the count is high (the DCO fast).
// A window's count, the DCO/4 edges it held less 16 a clk_log, is the true error rounded up or
// down by the DCO/4 phase at the window's ends: a count that is not 0 has the error's sign, and a
// count of 0 says only that the DCO lies within one count of target, either side (500 MHz over the
// window's clk_log at 250 MHz: 31 MHz over 16). The pvt search leaves the DCO at acq 32 up to a pvt
// step (34-47 MHz near 8 GHz) above target, inside that band of the first acq windows, so an acq
// trial whose count ends at 0 counts on, seamlessly, as long again, until its count is not 0 or
// a doubling would pass ACQ_WIN_MAX (at most 255: TimerW). The pvt trials keep PVT_WIN: their counts are compared trial
// to trial for direction. A pvt trial that reads 0 while the DCO is fast leaves the DCO at acq 32
// up to a pvt step and a count fast: 30-34 acq units on the model bench's fits at tt, ss_hot and
// ff_cold, at the top of what acq (32 units up) and tib (about 2 units clear of its ends) hold.
// Checks, on every count (R8):
//  - range: the count lies within RANGE_LO_Q4..RANGE_HI_Q4 edges a clk_log (a parameter for the
//    range the oscillator bench measures; until that bench exists, the frequency plan's
//    6.9-9.4 GHz with a little margin);
//  - direction: from one pvt trial to the next, the count moves against the code, by at least
//    DIR_MIN_Q8/256 edges a pvt code and a clk_log (a third of the frequency plan's pvt step at
//    the bottom of the range), for code steps of DIR_CHECK_CODES or more.
//    A dead oscillator behind a free-running divider gives a plausible count that does not move
//    with the code; a divider that drops edges at the top of the range reads low where it is fast.
// A failed check raises amp one code (amp_boost), sets retry_o, and restarts the pvt search;
// after MAX_RETRY retries fail_o rises and the search stops: no count is ever trusted after that.
// Amplitude: AMP_BY_PVT gives the amp code of each eighth of the pvt range (index pvt[5:3]), lower
// at low pvt codes (the top of the range), where amp 8 overstressed in the first cut's oscillator
// runs; the table's values wait for the oscillator bench (pending amp_by_pvt). The retry boost
// adds to it, up to the largest amp code.
// After the search, acq moves by acq_up_i / acq_dn_i (count pull-in toward the target, case 4 of
// the second review, and the re-centre of recentre), saturating at 0 and AcqMax.

module band_search #(
  parameter int          STEP_LO         = -3,    // lowest step read (edges a clk_log - 16)
  parameter int unsigned SETTLE_CYC      = 4,     // clk_log after a code change: tank and synchroniser
  parameter int unsigned PVT_WIN         = 16,    // clk_log a pvt count (0.13 us)
  parameter int unsigned ACQ_WIN0        = 16,    // acq windows: 0.13, 0.25, 0.5, 1, 1, 1 us
  parameter int unsigned ACQ_WIN1        = 32,
  parameter int unsigned ACQ_WIN2        = 64,
  parameter int unsigned ACQ_WIN3        = 128,
  parameter int unsigned ACQ_WIN4        = 128,
  parameter int unsigned ACQ_WIN5        = 128,
  parameter int unsigned ACQ_WIN_MAX     = 128,   // an acq trial whose count reads 0 doubles, to at most this
  parameter int unsigned RANGE_LO_Q4     = 213,   // 13.3 edges a clk_log: below 6.9 GHz at 256.25 MHz
  parameter int unsigned RANGE_HI_Q4     = 312,   // 19.5 edges a clk_log: above 9.4 GHz at 243.75 MHz
  parameter int unsigned DIR_CHECK_CODES = 4,     // pvt code steps checked for direction
  parameter int unsigned DIR_MIN_Q8      = 6,     // least count move: 0.023 edges a pvt code a clk_log
  parameter int unsigned MAX_RETRY       = 4,     // amplitude retries before fail_o
  parameter int unsigned AMP_MAX         = 15,    // largest amp code
  // amp code by pvt[5:3], entry k at bits [4k+3:4k]: 6 at the top of the range up to 8
  parameter logic [31:0] AMP_BY_PVT      = 32'h8888_7766,
  localparam int unsigned PvtW           = 6,
  localparam int unsigned AcqW           = 7,     // acq code 0..64
  localparam int unsigned AmpW           = 4
) (
  input  logic            clk_i,           // clk_log
  input  logic            rst_ni,
  input  logic            start_i,         // pulse: a fresh search from the pvt code
  input  logic            abort_i,         // stop (en low, reference lost): codes hold
  input  logic            clr_boost_i,     // en low: forget the amplitude boost
  input  logic [2:0]      cnt_step_i,      // synchronised Johnson state step mod 8
  input  logic            acq_up_i,        // one acq unit up (more capacitance)
  input  logic            acq_dn_i,        // one acq unit down
  output logic            busy_o,
  output logic            done_o,          // pulse: search done, codes set
  output logic            fail_o,          // level: retries exhausted
  output logic            retry_o,         // pulse: a check failed, amp raised, search restarts
  output logic [PvtW-1:0] pvt_o,
  output logic [AcqW-1:0] acq_o,
  output logic [AmpW-1:0] amp_o,
  output logic [2:0]      boost_o          // amplitude codes added by retries
);

  localparam int unsigned AcqMax    = 64;                // acq units
  localparam int unsigned AcqMid    = 32;
  localparam int unsigned PvtMid    = 32;
  localparam int unsigned CntW      = 12;                // signed window count: +-2047
  localparam int unsigned TimerW    = 8;
  localparam int unsigned EdgesQ4   = 256;               // 16 edges a clk_log in Q4
  localparam int unsigned Q4Shift   = 4;
  localparam int unsigned Q8ToQ4    = 4;
  localparam int unsigned StepMod   = 8;

  typedef enum logic [2:0] {
    StIdle, StSettle, StCount, StJudge, StDone, StFail
  } state_e;

  state_e              state_d, state_q;
  logic                acq_phase_d, acq_phase_q;        // 0: pvt search, 1: acq search
  logic [2:0]          bit_d, bit_q;                    // trial bit, 5..0
  logic [PvtW-1:0]     pvt_d, pvt_q;
  logic [AcqW-1:0]     acq_d, acq_q;
  logic [2:0]          boost_d, boost_q;
  logic [TimerW-1:0]   timer_d, timer_q;
  logic [TimerW-1:0]   len_d, len_q;                    // clk_log in the running trial's count so far
  logic signed [CntW-1:0] cnt_d, cnt_q;                 // sum of count errors over the window
  logic signed [CntW-1:0] prev_cnt_d, prev_cnt_q;       // the previous pvt trial's count
  logic [PvtW-1:0]     prev_pvt_d, prev_pvt_q;
  logic                have_prev_d, have_prev_q;

  // Signed count error of this cycle, read in the window STEP_LO..STEP_LO+7.
  logic signed [CntW-1:0] step_err;
  always_comb begin
    step_err = CntW'($signed({1'b0, cnt_step_i}));
    if (step_err > CntW'(STEP_LO + int'(StepMod) - 1)) begin
      step_err = step_err - CntW'(StepMod);
    end
  end

  // Window of the running trial.
  logic [TimerW-1:0] win;
  always_comb begin
    if (!acq_phase_q) begin
      win = TimerW'(PVT_WIN);
    end else begin
      unique case (bit_q)
        3'd5:    win = TimerW'(ACQ_WIN0);
        3'd4:    win = TimerW'(ACQ_WIN1);
        3'd3:    win = TimerW'(ACQ_WIN2);
        3'd2:    win = TimerW'(ACQ_WIN3);
        3'd1:    win = TimerW'(ACQ_WIN4);
        default: win = TimerW'(ACQ_WIN5);
      endcase
    end
  end

  // Checks of a finished count (cnt_q over len_q clk_log cycles), in 1/16 edges.
  localparam int unsigned ChkW = CntW + 9;
  logic signed [ChkW-1:0] win_s, cnt_s, prev_s, lim_lo, lim_hi, cnt_q4, dir_need, dir_move;
  logic                   range_ok, dir_ok, dir_checked;
  logic signed [PvtW:0]   dpvt;
  logic [PvtW-1:0]        dpvt_abs;

  always_comb begin
    win_s    = $signed(ChkW'(len_q));
    cnt_s    = ChkW'(cnt_q);
    prev_s   = ChkW'(prev_cnt_q);
    cnt_q4   = win_s * $signed(ChkW'(EdgesQ4)) + (cnt_s <<< Q4Shift);
    lim_lo   = win_s * $signed(ChkW'(RANGE_LO_Q4));
    lim_hi   = win_s * $signed(ChkW'(RANGE_HI_Q4));
    range_ok = (cnt_q4 >= lim_lo) && (cnt_q4 <= lim_hi);
    dpvt     = $signed({1'b0, pvt_q}) - $signed({1'b0, prev_pvt_q});
    dpvt_abs = dpvt[PvtW] ? PvtW'(-dpvt) : PvtW'(dpvt);
    // a code step up must lower the count: the move against the code, in 1/16 edges
    dir_move = dpvt[PvtW] ? ((cnt_s - prev_s) <<< Q4Shift) : ((prev_s - cnt_s) <<< Q4Shift);
    dir_need = (win_s * $signed(ChkW'(dpvt_abs)) * $signed(ChkW'(DIR_MIN_Q8))) >>> Q8ToQ4;
    dir_checked = !acq_phase_q && have_prev_q && (dpvt_abs >= PvtW'(DIR_CHECK_CODES));
    dir_ok   = !dir_checked || (dir_move >= dir_need);
  end

  logic fast;   // the DCO counts above target: keep the trial bit (more capacitance)
  assign fast = cnt_q > 0;

  always_comb begin
    state_d     = state_q;
    acq_phase_d = acq_phase_q;
    bit_d       = bit_q;
    pvt_d       = pvt_q;
    acq_d       = acq_q;
    boost_d     = boost_q;
    timer_d     = timer_q;
    len_d       = len_q;
    cnt_d       = cnt_q;
    prev_cnt_d  = prev_cnt_q;
    prev_pvt_d  = prev_pvt_q;
    have_prev_d = have_prev_q;
    done_o      = 1'b0;
    retry_o     = 1'b0;

    if (clr_boost_i) begin
      boost_d = '0;
    end

    unique case (state_q)
      StIdle, StDone: begin
        if (acq_up_i && (acq_q < AcqW'(AcqMax))) begin
          acq_d = acq_q + 1'b1;
        end else if (acq_dn_i && (acq_q != '0)) begin
          acq_d = acq_q - 1'b1;
        end
      end
      StSettle: begin
        cnt_d = '0;
        if (timer_q == '0) begin
          timer_d = win - 1'b1;
          len_d   = win;
          state_d = StCount;
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end
      StCount: begin
        cnt_d = cnt_q + step_err;
        if (timer_q == '0) begin
          if (acq_phase_q && (cnt_d == '0) && (32'(len_q) * 2 <= ACQ_WIN_MAX)) begin
            timer_d = len_q - 1'b1;          // a count of 0 has no sign: count on, as long again
            len_d   = len_q << 1;
          end else begin
            state_d = StJudge;
          end
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end
      StJudge: begin
        if (!range_ok || !dir_ok) begin
          retry_o = 1'b1;
          if (32'(boost_q) >= MAX_RETRY) begin
            state_d = StFail;
          end else begin
            boost_d     = boost_q + 1'b1;
            acq_phase_d = 1'b0;
            bit_d       = 3'd5;
            pvt_d       = PvtW'(PvtMid);
            acq_d       = AcqW'(AcqMid);
            have_prev_d = 1'b0;
            timer_d     = TimerW'(SETTLE_CYC);
            state_d     = StSettle;
          end
        end else if (!acq_phase_q) begin
          prev_cnt_d  = cnt_q;
          prev_pvt_d  = pvt_q;
          have_prev_d = 1'b1;
          if (!fast) begin
            pvt_d[bit_q] = 1'b0;
          end
          if (bit_q == '0) begin
            acq_phase_d = 1'b1;
            bit_d       = 3'd5;
            acq_d       = AcqW'(AcqMid);
          end else begin
            bit_d        = bit_q - 1'b1;
            pvt_d[bit_q - 1'b1] = 1'b1;
          end
          timer_d = TimerW'(SETTLE_CYC);
          state_d = StSettle;
        end else begin
          if (!fast) begin
            acq_d[bit_q] = 1'b0;
          end
          if (bit_q == '0) begin
            state_d = StDone;
            done_o  = 1'b1;
          end else begin
            bit_d  = bit_q - 1'b1;
            acq_d[bit_q - 1'b1] = 1'b1;
            timer_d = TimerW'(SETTLE_CYC);
            state_d = StSettle;
          end
        end
      end
      StFail: begin
      end
      default: state_d = StIdle;
    endcase

    if (clr_boost_i) begin
      state_d = StIdle;        // en low also leaves the failed state
    end
    if (start_i) begin
      acq_phase_d = 1'b0;
      bit_d       = 3'd5;
      pvt_d       = PvtW'(PvtMid);
      acq_d       = AcqW'(AcqMid);
      have_prev_d = 1'b0;
      timer_d     = TimerW'(SETTLE_CYC);
      state_d     = StSettle;
    end else if (abort_i && (state_q != StFail)) begin
      state_d = StIdle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StIdle;
      acq_phase_q <= 1'b0;
      bit_q       <= 3'd5;
      pvt_q       <= PvtW'(PvtMid);
      acq_q       <= AcqW'(AcqMid);
      boost_q     <= '0;
      timer_q     <= '0;
      len_q       <= '0;
      cnt_q       <= '0;
      prev_cnt_q  <= '0;
      prev_pvt_q  <= '0;
      have_prev_q <= 1'b0;
    end else begin
      state_q     <= state_d;
      acq_phase_q <= acq_phase_d;
      bit_q       <= bit_d;
      pvt_q       <= pvt_d;
      acq_q       <= acq_d;
      boost_q     <= boost_d;
      timer_q     <= timer_d;
      len_q       <= len_d;
      cnt_q       <= cnt_d;
      prev_cnt_q  <= prev_cnt_d;
      prev_pvt_q  <= prev_pvt_d;
      have_prev_q <= have_prev_d;
    end
  end

  // Amplitude by pvt code, plus the retry boost, saturating at AMP_MAX.
  logic [AmpW:0] amp_sum;
  always_comb begin
    amp_sum = {1'b0, AMP_BY_PVT[{pvt_q[PvtW-1 -: 3], 2'b00} +: AmpW]} + (AmpW+1)'(boost_q);
    if (amp_sum > (AmpW+1)'(AMP_MAX)) begin
      amp_sum = (AmpW+1)'(AMP_MAX);
    end
  end

  assign amp_o   = amp_sum[AmpW-1:0];
  assign pvt_o   = pvt_q;
  assign acq_o   = acq_q;
  assign boost_o = boost_q;
  assign busy_o  = (state_q == StSettle) || (state_q == StCount) || (state_q == StJudge);
  assign fail_o  = (state_q == StFail);

endmodule
