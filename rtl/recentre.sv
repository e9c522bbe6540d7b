// BONIQ recentre: the acq unit measured in tib codes, and the tracking re-centre (review R5).
//
// Measurement (meas_i, once a lock from the band search, in the wide gear): wait MEAS_SETTLE
// clk_log, average the integral over 2^AVG_LOG2 clk_log, step acq one unit the way that moves
// tib toward its middle (up when tib sits above it),
// wait MEAS_SETTLE, average again. The ratio is the difference of the averages (Q.16 tib codes
// an acq unit; an acq unit up lowers the frequency, so the integral falls by the ratio). A ratio
// outside RATIO_MIN..RATIO_MAX tib codes sets ratio_err_o and RATIO_NOM is used instead.
// Tracking (track_i, in lock): when tib comes within EDGE_CODES of an end and acq has room, acq
// steps one unit toward the end that frees tib and the integral moves by the ratio, both at the
// same clk_log edge (the load of pi_filter and the acq register of band_search), so the
// frequency does not jump and the phase does not slip; then HOLDOFF clk_log before the next.
// guard_o stays high RUN_GUARD clk_log after a re-centre: the narrow gear's integral then takes up
// the error of the measured ratio in one long run of equal decisions, which is not a loss of lock
// (lock_det's run check rests meanwhile; its count and tib checks do not).

module recentre #(
  parameter int unsigned MEAS_SETTLE = 128,   // clk_log to settle in the wide gear (1 us)
  parameter int unsigned AVG_LOG2    = 6,     // average over 64 clk_log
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
  input  logic [WordW-1:0] integ_i,       // pi_filter's integral word
  input  logic [TibW-1:0]  tib_i,
  input  logic [AcqW-1:0]  acq_i,
  output logic             acq_up_o,      // one acq unit up this cycle
  output logic             acq_dn_o,
  output logic             load_o,        // pi_filter loads load_word_o this cycle
  output logic [WordW-1:0] load_word_o,
  output logic             done_o,        // the ratio is measured (or the nominal one is used)
  output logic             ratio_err_o,   // sticky until clear_i: measurement implausible
  output logic [WordW-1:0] ratio_o,       // tib codes an acq unit, Q.16
  output logic             event_o,       // pulse: a tracking re-centre
  output logic             guard_o        // the run check rests (after a re-centre)
);

  localparam int unsigned TibMax  = 64;
  localparam int unsigned AcqMax  = 64;
  localparam int unsigned TibMid  = 32;
  localparam int unsigned TimerW  = 9;
  localparam int unsigned SumW    = WordW + AVG_LOG2 + 1;

  typedef enum logic [2:0] {
    MIdle, MSettle1, MAvg1, MStep, MSettle2, MAvg2, MDone
  } mstate_e;

  mstate_e               st_d, st_q;
  logic [TimerW-1:0]     timer_d, timer_q;
  logic [SumW-1:0]       sum_d, sum_q, avg1_d, avg1_q;
  logic                  up_d, up_q;          // direction of the deliberate step
  logic [WordW-1:0]      ratio_d, ratio_q;
  logic                  rerr_d, rerr_q;
  logic [TimerW-1:0]     hold_d, hold_q;
  logic [TimerW-1:0]     guard_d, guard_q;

  // ratio = (avg1 - avg2) for a step up, (avg2 - avg1) for a step down; sums of 2^AVG_LOG2
  logic signed [SumW:0]  diff, r_meas;
  assign diff   = $signed({1'b0, avg1_q}) - $signed({1'b0, sum_q});
  assign r_meas = (up_q ? diff : -diff) >>> AVG_LOG2;

  always_comb begin
    st_d        = st_q;
    timer_d     = timer_q;
    sum_d       = sum_q;
    avg1_d      = avg1_q;
    up_d        = up_q;
    ratio_d     = ratio_q;
    rerr_d      = rerr_q;
    hold_d      = (hold_q == '0) ? hold_q : hold_q - 1'b1;
    guard_d     = (guard_q == '0) ? guard_q : guard_q - 1'b1;
    acq_up_o    = 1'b0;
    acq_dn_o    = 1'b0;
    load_o      = 1'b0;
    load_word_o = integ_i;
    event_o     = 1'b0;

    unique case (st_q)
      MIdle: begin
        if (meas_i) begin
          timer_d = TimerW'(MEAS_SETTLE - 1);
          st_d    = MSettle1;
        end
      end
      MSettle1, MSettle2: begin
        sum_d = '0;
        if (timer_q == '0) begin
          timer_d = TimerW'((1 << AVG_LOG2) - 1);
          if (st_q == MSettle1) begin
            st_d = MAvg1;
          end else begin
            st_d = MAvg2;
          end
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end
      MAvg1, MAvg2: begin
        sum_d = sum_q + SumW'(integ_i);
        if (timer_q == '0) begin
          if (st_q == MAvg1) begin
            avg1_d = sum_d;
            st_d   = MStep;
          end else begin
            st_d   = MDone;
          end
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end
      MStep: begin
        // acq up lowers the frequency and the integral falls: up when tib sits high, or acq is at 0
        up_d     = ((tib_i >= TibW'(TibMid)) && (acq_i < AcqW'(AcqMax))) || (acq_i == '0);
        acq_up_o = ((tib_i >= TibW'(TibMid)) && (acq_i < AcqW'(AcqMax))) || (acq_i == '0);
        acq_dn_o = !(((tib_i >= TibW'(TibMid)) && (acq_i < AcqW'(AcqMax))) || (acq_i == '0));
        timer_d  = TimerW'(MEAS_SETTLE - 1);
        st_d     = MSettle2;
      end
      MDone: begin
        // ratio = (avg1 - avg2) for a step up, (avg2 - avg1) for a step down; sums over 2^AVG_LOG2
        if ((r_meas < $signed((SumW+1)'(RATIO_MIN) <<< FracW))
            || (r_meas > $signed((SumW+1)'(RATIO_MAX) <<< FracW))) begin
          ratio_d = WordW'(RATIO_NOM) << FracW;
          rerr_d  = 1'b1;
        end else begin
          ratio_d = WordW'(r_meas);
        end
        st_d = MIdle;
      end
      default: st_d = MIdle;
    endcase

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
    end
  end

  logic done_d, done_q;
  always_comb begin
    done_d = done_q;
    if (clear_i) begin
      done_d = 1'b0;
    end else if (st_q == MDone) begin
      done_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q    <= MIdle;
      timer_q <= '0;
      sum_q   <= '0;
      avg1_q  <= '0;
      up_q    <= 1'b1;
      ratio_q <= WordW'(RATIO_NOM) << FracW;
      rerr_q  <= 1'b0;
      hold_q  <= '0;
      guard_q <= '0;
      done_q  <= 1'b0;
    end else begin
      st_q    <= st_d;
      timer_q <= timer_d;
      sum_q   <= sum_d;
      avg1_q  <= avg1_d;
      up_q    <= up_d;
      ratio_q <= ratio_d;
      rerr_q  <= rerr_d;
      hold_q  <= hold_d;
      guard_q <= guard_d;
      done_q  <= done_d;
    end
  end

  assign done_o      = done_q;
  assign ratio_err_o = rerr_q;
  assign ratio_o     = ratio_q;
  assign guard_o     = (guard_q != '0);

endmodule
