// BONIQ recentre: the acq unit measured in tib codes, and the tracking re-centre (review R5, R32).
//
// Measurement (meas_i, once a lock from the band search, in the wide gear), each half as
//   settle:  at least MEAS_MIN clk_log (no fewer than BAL_WIN, so that the window below holds
//            this state's decisions only), then until the decisions of the last BAL_WIN clk_log
//            (a sliding window, 2 BAL_WIN decisions) are balanced, |sum| <= BAL_TOL: the
//            integral no longer slews (design review R32; averaging while it still ramped read
//            7.98 to 10.18 for 10.0);
//   average: the integral summed each clk_log from there until, after at least AVG_MIN clk_log,
//            the decisions since the start sum to within +-AVG_TOL of zero: the wide gear's
//            integral moves 2^-4 a decision, so it is then back within AVG_TOL/16 of a code of
//            where it began and the sum covers whole limit cycles; a window not closed by
//            AVG_MAX goes back to settling;
//   divide:  the mean, sum / n, by restoring division (one quotient bit a clk_log).
// Between the halves acq steps one unit the way that moves tib toward its middle (up when tib
// sits above it). The ratio is the difference of the two means (Q.16 tib codes an acq unit; an acq
// unit up lowers the frequency, so the integral falls by the ratio). A ratio outside
// RATIO_MIN..RATIO_MAX tib codes, or no measurement within MEAS_MAX clk_log, sets ratio_err_o and
// RATIO_NOM is used instead.
// Tracking (track_i, in lock): when tib comes within EDGE_CODES of an end and acq has room, acq
// steps one unit toward the end that frees tib and the integral moves by the ratio, both at the
// same clk_log edge (the load of pi_filter and the acq register of band_search, which reach the
// banks from that one edge: boniq_ctrl decodes both from those registers, R32), so the frequency
// does not jump and the phase does not slip; then HOLDOFF clk_log before the next.
// guard_o stays high RUN_GUARD clk_log after a re-centre: the narrow gear's integral then takes up
// the error of the measured ratio in one long run of equal decisions, which is not a loss of lock
// (lock_det's run check rests meanwhile; its count and tib checks do not).

module recentre #(
  parameter int unsigned MEAS_MIN    = 32,    // clk_log of settling at least (>= BAL_WIN)
  parameter int unsigned BAL_WIN     = 32,    // clk_log of the sliding balance window (64 decisions)
  parameter int unsigned BAL_TOL     = 8,     // |sum of its decisions| when balanced: the integral
                                              // moves at most 0.5 code over it, an eighth of its
                                              // slew, while a wide-gear limit cycle's own runs (a
                                              // few decisions) stay inside
  parameter int unsigned AVG_MIN     = 64,    // clk_log averaged at least
  parameter int unsigned AVG_TOL     = 2,     // closed within +-2 decisions (1/8 code of the integral)
  parameter int unsigned AVG_MAX     = 255,   // a window not closed by then goes back to settling
  parameter int unsigned MEAS_MAX    = 1023,  // clk_log for the whole measurement at most (8.2 us)
  parameter int unsigned RATIO_MIN   = 4,     // tib codes an acq unit, plausible range
  parameter int unsigned RATIO_MAX   = 24,
  parameter int unsigned RATIO_NOM   = 10,    // used when the measurement is implausible
  parameter int unsigned EDGE_CODES  = 12,    // re-centre within 12 codes of a tib end
  parameter int unsigned HOLDOFF     = 64,    // clk_log between re-centres
  parameter int unsigned RUN_GUARD   = 256,   // clk_log without the run check after a re-centre
  localparam int unsigned TibW       = 7,
  localparam int unsigned FracW      = 16,
  localparam int unsigned WordW      = TibW + FracW,
  localparam int unsigned AcqW       = 7
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             meas_i,        // measure now (seq: wide gear, not yet measured)
  input  logic             clear_i,       // a fresh band search: forget the measurement
  input  logic             track_i,       // in lock and re-centre enabled
  input  logic [1:0]       bb_i,          // this clk_log's two decisions (1 = fb early)
  input  logic [WordW-1:0] integ_i,       // pi_filter's integral word
  input  logic [TibW-1:0]  tib_i,
  input  logic [AcqW-1:0]  acq_i,
  output logic             acq_up_o,      // one acq unit up this cycle
  output logic             acq_dn_o,
  output logic             load_o,        // pi_filter loads load_word_o this cycle
  output logic [WordW-1:0] load_word_o,
  output logic             done_o,        // the ratio is measured (or the nominal one is used)
  output logic             ratio_err_o,   // sticky until clear_i: measurement implausible or late
  output logic [WordW-1:0] ratio_o,       // tib codes an acq unit, Q.16
  output logic             event_o,       // pulse: a tracking re-centre
  output logic             guard_o        // the run check rests (after a re-centre)
);

  localparam int unsigned TibMax  = 64;
  localparam int unsigned AcqMax  = 64;
  localparam int unsigned TibMid  = 32;
  localparam int unsigned TimerW  = 10;
  localparam int unsigned NW      = 8;                 // samples of a mean: AVG_MIN..AVG_MAX
  localparam int unsigned SumW    = WordW + NW;        // their sum
  localparam int unsigned RemW    = NW + 1;            // division remainder, shifted
  localparam int unsigned BitW    = $clog2(SumW);
  localparam int unsigned DecW    = 10;                // signed decision sums: +-2 a clk_log
  localparam logic signed [DecW-1:0] BalTol = DecW'(BAL_TOL);
  localparam logic signed [DecW-1:0] AvgTol = DecW'(AVG_TOL);
  localparam int unsigned HistW   = 2 * BAL_WIN;       // decisions of the sliding window

  typedef enum logic [2:0] {
    MIdle, MSettle, MAvg, MDiv, MStep, MDone
  } mstate_e;

  mstate_e               st_d, st_q;
  logic                  half_d, half_q;      // 0: before the acq step, 1: after it
  logic [TimerW-1:0]     timer_d, timer_q;
  logic [TimerW:0]       mt_d, mt_q;          // clk_log since the measurement began
  logic signed [DecW-1:0] dec_d, dec_q;       // decisions of the window, or since the mean began
  logic [SumW-1:0]       dvd_d, dvd_q;        // sum of the mean, then the quotient
  logic [NW-1:0]         n_d, n_q;            // samples of the mean
  logic [RemW-1:0]       rem_d, rem_q;
  logic [BitW-1:0]       bit_d, bit_q;
  logic [WordW-1:0]      avg1_d, avg1_q;
  logic                  up_d, up_q;          // direction of the deliberate step
  logic [WordW-1:0]      ratio_d, ratio_q;
  logic                  rerr_d, rerr_q;
  logic                  done_d, done_q;
  logic [TimerW-1:0]     hold_d, hold_q;
  logic [TimerW-1:0]     guard_d, guard_q;
  logic [HistW-1:0]      hist_q;              // the last BAL_WIN clk_log of decisions, newest at 0
  logic signed [DecW-1:0] win_d, win_q;       // their sum (+1 fb early, -1 late)

  // this clk_log's decisions: +2, 0 or -2
  logic signed [DecW-1:0] bbs;
  assign bbs = (bb_i[1] ? DecW'(1) : -DecW'(1)) + (bb_i[0] ? DecW'(1) : -DecW'(1));

  // the ratio: avg1 - avg2 for a step up, avg2 - avg1 for a step down
  logic signed [WordW:0] diff, r_meas;
  logic [WordW-1:0]      quot;
  assign quot   = dvd_q[WordW-1:0];       // the mean of WordW-bit samples fits WordW bits
  assign diff   = $signed({1'b0, avg1_q}) - $signed({1'b0, quot});
  assign r_meas = up_q ? diff : -diff;

  // restoring division step: the remainder takes the dividend's top bit, the quotient bit
  // enters at the bottom
  logic [RemW:0] rem_sh;
  logic          qbit;
  assign rem_sh = {rem_q, dvd_q[SumW-1]};
  assign qbit   = (rem_sh >= (RemW+1)'(n_q));

  // the sliding window: this clk_log's two decisions in, the oldest two out (always running;
  // reset to alternating decisions, a balanced sum of 0)
  logic signed [DecW-1:0] bbs_old;
  assign bbs_old = (hist_q[HistW-1] ? DecW'(1) : -DecW'(1)) + (hist_q[HistW-2] ? DecW'(1) : -DecW'(1));
  assign win_d   = win_q + bbs - bbs_old;

  logic step_up;   // acq up lowers the frequency and the integral falls: up when tib sits high
  assign step_up = ((tib_i >= TibW'(TibMid)) && (acq_i < AcqW'(AcqMax))) || (acq_i == '0);

  always_comb begin
    st_d        = st_q;
    half_d      = half_q;
    timer_d     = timer_q;
    mt_d        = (st_q == MIdle) ? '0 : ((mt_q == '1) ? mt_q : mt_q + 1'b1);
    dec_d       = dec_q;
    dvd_d       = dvd_q;
    n_d         = n_q;
    rem_d       = rem_q;
    bit_d       = bit_q;
    avg1_d      = avg1_q;
    up_d        = up_q;
    ratio_d     = ratio_q;
    rerr_d      = rerr_q;
    done_d      = done_q;
    hold_d      = (hold_q == '0) ? hold_q : hold_q - 1'b1;
    guard_d     = (guard_q == '0) ? guard_q : guard_q - 1'b1;
    acq_up_o    = 1'b0;
    acq_dn_o    = 1'b0;
    load_o      = 1'b0;
    load_word_o = integ_i;
    event_o     = 1'b0;

    unique case (st_q)
      MIdle: begin
        if (meas_i && !done_q) begin
          half_d  = 1'b0;
          timer_d = TimerW'(MEAS_MIN - 1);
          dec_d   = '0;
          st_d    = MSettle;
        end
      end
      MSettle: begin
        if (timer_q != '0) begin
          timer_d = timer_q - 1'b1;
        end else if ((win_d <= BalTol) && (win_d >= -BalTol)) begin
          dec_d = '0;          // balanced: the mean starts at the next clk_log
          dvd_d = '0;
          n_d   = '0;
          st_d  = MAvg;
        end
      end
      MAvg: begin
        dvd_d = dvd_q + SumW'(integ_i);
        n_d   = n_q + 1'b1;
        dec_d = dec_q + bbs;
        if ((32'(n_d) >= AVG_MIN) && (dec_d <= AvgTol) && (dec_d >= -AvgTol)) begin
          rem_d = '0;          // the integral is back where it began: divide
          bit_d = BitW'(SumW - 1);
          st_d  = MDiv;
        end else if (32'(n_d) >= AVG_MAX) begin
          timer_d = '0;        // not closed: settle again (the window is already this state's)
          st_d    = MSettle;
        end
      end
      MDiv: begin
        rem_d = qbit ? RemW'(rem_sh - (RemW+1)'(n_q)) : rem_sh[RemW-1:0];
        dvd_d = {dvd_q[SumW-2:0], qbit};
        if ((bit_q == '0) && half_q) begin
          st_d = MDone;
        end else if (bit_q == '0) begin
          st_d = MStep;
        end else begin
          bit_d = bit_q - 1'b1;
        end
      end
      MStep: begin
        avg1_d   = quot;
        up_d     = step_up;
        acq_up_o = step_up;
        acq_dn_o = !step_up;
        half_d   = 1'b1;
        timer_d  = TimerW'(MEAS_MIN - 1);
        dec_d    = '0;
        st_d     = MSettle;
      end
      MDone: begin
        if ((r_meas < $signed((WordW+1)'(RATIO_MIN) <<< FracW))
            || (r_meas > $signed((WordW+1)'(RATIO_MAX) <<< FracW))) begin
          ratio_d = WordW'(RATIO_NOM) << FracW;
          rerr_d  = 1'b1;
        end else begin
          ratio_d = WordW'(r_meas);
        end
        done_d = 1'b1;
        st_d   = MIdle;
      end
      default: st_d = MIdle;
    endcase

    // no measurement within MEAS_MAX: the nominal ratio, flagged
    if ((st_q != MIdle) && (st_q != MDone) && (mt_q >= (TimerW+1)'(MEAS_MAX))) begin
      ratio_d = WordW'(RATIO_NOM) << FracW;
      rerr_d  = 1'b1;
      done_d  = 1'b1;
      st_d    = MIdle;
    end

    // Tracking re-centre: acq and the integral in the same cycle.
    if (track_i && (st_q == MIdle) && (hold_q == '0)) begin
      if ((tib_i >= TibW'(TibMax - EDGE_CODES)) && (acq_i < AcqW'(AcqMax))
          && (integ_i >= ratio_q)) begin
        acq_up_o    = 1'b1;
        load_o      = 1'b1;
        load_word_o = integ_i - ratio_q;
        hold_d      = TimerW'(HOLDOFF);
        guard_d     = TimerW'(RUN_GUARD);
        event_o     = 1'b1;
      end else if ((tib_i <= TibW'(EDGE_CODES)) && (acq_i != '0)) begin
        acq_dn_o    = 1'b1;
        load_o      = 1'b1;
        load_word_o = integ_i + ratio_q;
        hold_d      = TimerW'(HOLDOFF);
        guard_d     = TimerW'(RUN_GUARD);
        event_o     = 1'b1;
      end
    end

    // leaving the wide gear before the end abandons the measurement (it restarts next time)
    if (!meas_i && (st_q != MIdle) && (st_q != MDone)) begin
      st_d = MIdle;
    end
    if (clear_i) begin
      st_d    = MIdle;
      ratio_d = WordW'(RATIO_NOM) << FracW;
      rerr_d  = 1'b0;
      done_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q    <= MIdle;
      half_q  <= 1'b0;
      timer_q <= '0;
      mt_q    <= '0;
      dec_q   <= '0;
      dvd_q   <= '0;
      n_q     <= '0;
      rem_q   <= '0;
      bit_q   <= '0;
      avg1_q  <= '0;
      up_q    <= 1'b1;
      ratio_q <= WordW'(RATIO_NOM) << FracW;
      rerr_q  <= 1'b0;
      done_q  <= 1'b0;
      hold_q  <= '0;
      guard_q <= '0;
      hist_q  <= {BAL_WIN{2'b01}};
      win_q   <= '0;
    end else begin
      st_q    <= st_d;
      half_q  <= half_d;
      timer_q <= timer_d;
      mt_q    <= mt_d;
      dec_q   <= dec_d;
      dvd_q   <= dvd_d;
      n_q     <= n_d;
      rem_q   <= rem_d;
      bit_q   <= bit_d;
      avg1_q  <= avg1_d;
      up_q    <= up_d;
      ratio_q <= ratio_d;
      rerr_q  <= rerr_d;
      done_q  <= done_d;
      hold_q  <= hold_d;
      guard_q <= guard_d;
      hist_q  <= {hist_q[HistW-3:0], bb_i[1], bb_i[0]};
      win_q   <= win_d;
    end
  end

  assign done_o      = done_q;
  assign ratio_err_o = rerr_q;
  assign ratio_o     = ratio_q;
  assign guard_o     = (guard_q != '0);

endmodule
