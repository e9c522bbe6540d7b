// BONIQ seq: the start-up and acquisition sequencer of boniq_ctrl (architecture, Loop; the four
// cases of the second review).
//
//  Idle     en low: codes at reset, div8 held, amplitude boost forgotten.
//  Search   band_search: pvt, then acq (pi_filter held at mid code, div8 running for the count).
//  Pullin   count pull-in: pi_filter on the unwrapped count error until it holds within
//           +-PULL_TOL counts for PULL_HOLD clk_log. When the integral comes within ACQ_EDGE codes
//           of a tib end, acq steps one unit toward the target (case 4), at most one step each
//           ACQ_WAIT clk_log. When acq is at its end too, or the pull-in runs past PULL_MAX
//           clk_log, tib cannot reach: restart from the pvt search (case 1).
//  RelLow   div8's enable low for REL_LOW clk_log (div8 holds), then high: div8 restarts on the
//  RelWait  next ref edge; REL_WAIT clk_log with the codes held. fb lands where div8's release
//           latency puts it: within one DCO/4 period, but off ref by up to 900 ps at a corner
//           (design review R21: -880..-380 ps at ff_cold, -19..+496 ps at ss_hot).
//  Slew     bang-bang in the slew gear (pi_filter: a large proportional step, the integral held)
//           until the decisions first turn, i.e. fb has crossed ref: the landing is pulled in at
//           about 8 ps a clk_log with the count pull-in's frequency kept, and without the wide
//           gear's integral ramp, whose overshoot after a landing of hundreds of ps slipped
//           DCO/4 cycles (loss of lock by the count) and left the phase swinging into the narrow
//           gear. lock_det rests here (its count starts at Wide), so the landing's own pull-in
//           (up to half an fb period, 4 counts) is not counted. After SLEW_MAX clk_log
//           (a half fb period at the slowest slew, with margin) it goes on to Wide regardless.
//  Wide     bang-bang in the wide gear for gear_i clk_log; the acq unit is measured here once
//           after each band search (recentre).
//  Narrow   bang-bang in the narrow gear until lock_det's window holds (lock_ok), trim has ended
//           and the acq measurement is done (case 3); past LOCK_MAX clk_log: back to Pullin.
//  Locked   lock high; tracking re-centre. Loss of lock (lock_det): back to Pullin, codes held.
//           A trim that ended on an end code (trim_seq's fail, design review R33) keeps lock low
//           here while trim is enabled: the loop tracks and re-centres, but the phases are not
//           trimmed, so lock is not claimed; ERR and STATUS say why (CTRL.trim_en low, or a
//           trim override, and lock rises).
//  RefWait  the reference was lost: codes held until refok has been high REFOK_WAIT clk_log,
//           then Pullin (or Search, when the band search had not finished).
//  Fail     band_search ran out of amplitude retries (R8): nothing is locked onto until en falls.
// Trim (trim_seq) starts when count pull-in starts after a band search and runs during
// acquisition. A write of CTRL.restart restarts from the band search.
//
// The reference watchdog: when ref stops, clk_log stops with it, so no clocked logic can see
// refok fall. refok_i (low within 64 fb cycles of the last ref edge, and low while rst_n is low)
// therefore sets ref_lost_q asynchronously; lock_o is lock_q and not ref_lost_q, so lock falls
// with refok, with no clk_log edge. ref_lost_q is cleared by the clock once the loss is handled.

module seq #(
  parameter int unsigned PULL_TOL   = 1,      // count pull-in ends within +-1 count ...
  parameter int unsigned PULL_HOLD  = 128,    // ... held for 1 us
  parameter int unsigned PULL_MAX   = 2047,   // clk_log of count pull-in before a pvt restart (16 us)
  parameter int unsigned ACQ_EDGE   = 12,     // integral within 12 codes of a tib end: step acq
  parameter int unsigned ACQ_WAIT   = 64,     // clk_log between acq steps of the pull-in
  parameter int unsigned REL_LOW    = 2,      // clk_log with div8 held
  parameter int unsigned REL_WAIT   = 4,      // clk_log after the release before bang-bang
  parameter int unsigned SLEW_MAX   = 1023,   // clk_log of slew at most: 2 ns at 12 codes of 187 kHz
                                              // (2.2 ps a clk_log) is 900
  parameter int unsigned LOCK_MAX   = 2047,   // clk_log in the narrow gear before giving up
  parameter int unsigned REFOK_WAIT = 8,      // clk_log of refok high before the restart
  localparam int unsigned TibW      = 7,
  localparam int unsigned AcqW      = 7,
  localparam int unsigned StateW    = 4
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              en_i,          // synchronised en
  input  logic              refok_i,       // asynchronous, from retime's watchdog
  input  logic              restart_i,     // CTRL.restart
  input  logic              trim_en_i,
  input  logic [11:0]       gear_i,        // wide-gear clk_log cycles
  input  logic [1:0]        bb_i,          // the decisions ([1] earlier), for the slew's turn
  // band search
  input  logic              bs_done_i,
  input  logic              bs_fail_i,
  output logic              bs_start_o,
  output logic              bs_abort_o,
  output logic              clr_boost_o,
  // filter
  input  logic signed [15:0] cnt_err_i,
  input  logic [TibW-1:0]   integ_tib_i,   // integer part of the integral
  input  logic [AcqW-1:0]   acq_i,
  output logic              cnt_mode_o,
  output logic              narrow_o,
  output logic              slew_o,
  output logic              hold_o,
  output logic              load_mid_o,
  output logic              acq_up_o,
  output logic              acq_dn_o,
  output logic              div8_en_o,
  // lock, trim, re-centre
  input  logic              lock_ok_i,
  input  logic              lol_i,
  input  logic              trim_done_i,
  input  logic              trim_fail_i,   // trim ended on an end code (trim_seq)
  input  logic              meas_done_i,
  output logic              ld_active_o,
  output logic              meas_o,
  output logic              rc_clear_o,
  output logic              track_o,
  output logic              trim_start_o,
  output logic              lock_o,
  output logic [StateW-1:0] state_o,
  output logic [7:4]       evt_o          // ERR events: [4] lol [5] pvt restart [6] ref lost [7] acq pull
);

  localparam int unsigned TimerW  = 12;
  localparam int unsigned TibMax  = 64;
  localparam int unsigned AcqMax  = 64;
  localparam int unsigned EvLol   = 4;
  localparam int unsigned EvPvt   = 5;
  localparam int unsigned EvRef   = 6;
  localparam int unsigned EvAcq   = 7;

  typedef enum logic [StateW-1:0] {
    SIdle    = 4'd0,
    SSearch  = 4'd1,
    SPullin  = 4'd2,
    SRelLow  = 4'd3,
    SRelWait = 4'd4,
    SWide    = 4'd5,
    SNarrow  = 4'd6,
    SLocked  = 4'd7,
    SRefWait = 4'd8,
    SFail    = 4'd9,
    SSlew    = 4'd10
  } state_e;

  state_e            st_d, st_q;
  logic [TimerW-1:0] timer_d, timer_q;     // time in the state
  logic [TimerW-1:0] hold_d, hold_q;       // pull-in: clk_log within tolerance
  logic [TimerW-1:0] astep_d, astep_q;     // pull-in: clk_log since the last acq step
  logic              band_ok_d, band_ok_q; // a band search finished since en
  logic              lock_d, lock_q;
  logic              ref_lost_q, ref_lost_clr;
  logic [1:0]        lost_sync_q;          // ref_lost_q into the clocked logic
  logic              lost;
  logic              pull_step;            // an acq step of the pull-in this cycle
  logic              bb_last_q;            // the later decision of the last clk_log
  logic              turned;               // the decisions turned this clk_log
  logic              trim_ended;           // trim off, or ended (trimmed or failed)
  logic              trim_bad;             // trim on and ended on an end code
  assign trim_ended = !trim_en_i || trim_done_i || trim_fail_i;
  assign trim_bad   = trim_en_i && trim_fail_i;

  // Asynchronous capture of a reference loss (see the header).
  always_ff @(posedge clk_i or negedge refok_i) begin
    if (!refok_i) begin
      ref_lost_q <= 1'b1;
    end else if (ref_lost_clr) begin
      ref_lost_q <= 1'b0;
    end
  end

  // ref_lost_q is cleared by a clock edge while refok is high, and set again at once while it is
  // low; the clocked logic reads it through two flops (its release may fall near an edge).
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lost_sync_q <= '1;
    end else begin
      lost_sync_q <= {lost_sync_q[0], ref_lost_q};
    end
  end
  assign lost = lost_sync_q[1];

  logic cnt_in_tol;
  localparam logic signed [15:0] PullTol = 16'(PULL_TOL);
  assign cnt_in_tol = (cnt_err_i <= PullTol) && (cnt_err_i >= -PullTol);

  function automatic logic [TimerW-1:0] inc(input logic [TimerW-1:0] v);
    return (v == '1) ? v : v + 1'b1;
  endfunction

  always_comb begin
    st_d         = st_q;
    timer_d      = inc(timer_q);
    hold_d       = hold_q;
    astep_d      = inc(astep_q);
    band_ok_d    = band_ok_q;
    lock_d       = 1'b0;
    ref_lost_clr = 1'b0;
    bs_start_o   = 1'b0;
    bs_abort_o   = 1'b0;
    clr_boost_o  = 1'b0;
    load_mid_o   = 1'b0;
    acq_up_o     = 1'b0;
    acq_dn_o     = 1'b0;
    rc_clear_o   = 1'b0;
    trim_start_o = 1'b0;
    evt_o        = '0;
    pull_step    = 1'b0;

    unique case (st_q)
      SIdle: begin
        clr_boost_o  = 1'b1;
        band_ok_d    = 1'b0;
        ref_lost_clr = 1'b1;
        if (en_i && !lost) begin
          st_d = SSearch;
        end
      end
      SSearch: begin
        if (bs_done_i) begin
          band_ok_d    = 1'b1;
          trim_start_o = trim_en_i;
          st_d         = SPullin;
        end else if (bs_fail_i) begin
          st_d = SFail;
        end
      end
      SPullin: begin
        // the count held within tolerance, and the integral clear of tib's ends (case 4)
        hold_d = (cnt_in_tol && (integ_tib_i > TibW'(ACQ_EDGE))
                  && (integ_tib_i < TibW'(TibMax - ACQ_EDGE))) ? inc(hold_q) : '0;
        if (hold_q == TimerW'(PULL_HOLD)) begin
          st_d = SRelLow;
        end else if (timer_q == TimerW'(PULL_MAX)) begin
          evt_o[EvPvt] = 1'b1;
          st_d         = SSearch;
        end else if (astep_q >= TimerW'(ACQ_WAIT)) begin
          if (integ_tib_i >= TibW'(TibMax - ACQ_EDGE)) begin
            if (acq_i < AcqW'(AcqMax)) begin
              acq_up_o     = 1'b1;
              pull_step    = 1'b1;
              astep_d      = '0;
              hold_d       = '0;
              evt_o[EvAcq] = 1'b1;
            end else begin
              evt_o[EvPvt] = 1'b1;
              st_d         = SSearch;
            end
          end else if (integ_tib_i <= TibW'(ACQ_EDGE)) begin
            if (acq_i != '0) begin
              acq_dn_o     = 1'b1;
              pull_step    = 1'b1;
              astep_d      = '0;
              hold_d       = '0;
              evt_o[EvAcq] = 1'b1;
            end else begin
              evt_o[EvPvt] = 1'b1;
              st_d         = SSearch;
            end
          end
        end
      end
      SRelLow: begin
        if (timer_q == TimerW'(REL_LOW - 1)) begin
          st_d = SRelWait;
        end
      end
      SRelWait: begin
        if (timer_q == TimerW'(REL_WAIT - 1)) begin
          st_d = SSlew;
        end
      end
      SSlew: begin
        if (turned || (timer_q == TimerW'(SLEW_MAX))) begin
          st_d = SWide;
        end
      end
      SWide: begin
        if (lol_i) begin
          evt_o[EvLol] = 1'b1;
          st_d         = SPullin;
        end else if ((timer_q >= TimerW'(gear_i)) && meas_done_i) begin
          st_d = SNarrow;
        end
      end
      SNarrow: begin
        if (lol_i) begin
          evt_o[EvLol] = 1'b1;
          st_d         = SPullin;
        end else if (lock_ok_i && trim_ended && meas_done_i) begin
          lock_d = !trim_bad;
          st_d   = SLocked;
        end else if (timer_q == TimerW'(LOCK_MAX)) begin
          st_d = SPullin;
        end
      end
      SLocked: begin
        lock_d = !trim_bad;
        if (lol_i) begin
          lock_d       = 1'b0;
          evt_o[EvLol] = 1'b1;
          st_d         = SPullin;
        end
      end
      SRefWait: begin
        ref_lost_clr = 1'b1;
        hold_d       = lost ? '0 : inc(hold_q);
        if (hold_q == TimerW'(REFOK_WAIT)) begin
          if (band_ok_q) begin
            st_d = SPullin;
          end else begin
            st_d = SSearch;
          end
        end
      end
      SFail: begin
      end
      default: st_d = SIdle;
    endcase

    // Reference lost (not in Idle, whose exit waits for refok): hold everything and wait.
    if ((st_q != SIdle) && (st_q != SFail) && (st_q != SRefWait) && lost) begin
      evt_o[EvRef] = 1'b1;
      lock_d       = 1'b0;
      st_d         = SRefWait;
    end
    if (restart_i && (st_q != SIdle)) begin
      lock_d = 1'b0;
      st_d   = SSearch;
    end
    if (!en_i) begin
      lock_d = 1'b0;
      st_d   = SIdle;
    end

    // Entry actions.
    if (st_d != st_q) begin
      timer_d = '0;
      hold_d  = '0;
      astep_d = '0;
      if (st_d == SSearch) begin
        bs_start_o = 1'b1;
        load_mid_o = 1'b1;
        rc_clear_o = 1'b1;
      end
    end
    if ((st_d == SRefWait) || (st_d == SIdle)) begin
      bs_abort_o = 1'b1;
    end
  end

  // The slew's turn: the two decisions of this clk_log differ, or differ from the last one.
  assign turned = (bb_i[1] != bb_i[0]) || (bb_i[1] != bb_last_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bb_last_q <= 1'b0;
    end else begin
      bb_last_q <= bb_i[0];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q      <= SIdle;
      timer_q   <= '0;
      hold_q    <= '0;
      astep_q   <= '0;
      band_ok_q <= 1'b0;
      lock_q    <= 1'b0;
    end else begin
      st_q      <= st_d;
      timer_q   <= timer_d;
      hold_q    <= hold_d;
      astep_q   <= astep_d;
      band_ok_q <= band_ok_d;
      lock_q    <= lock_d;
    end
  end

  // With an acq step the count of the pull-in restarts: pi_filter holds for that cycle, out of
  // count mode, which clears its count error (the old count is of the old acq code).
  assign cnt_mode_o  = (st_q == SPullin) && !pull_step;
  assign narrow_o    = (st_q == SNarrow) || (st_q == SLocked);
  // In the turn's own clk_log the wide gear already acts: the slew gear's step (32 codes) would
  // otherwise stand in tib as the wide gear starts, where lock_det reads it as tib at an end.
  assign slew_o      = (st_q == SSlew) && !turned;
  assign hold_o      = pull_step || !((st_q == SPullin) || (st_q == SSlew) || (st_q == SWide)
                                      || (st_q == SNarrow) || (st_q == SLocked));
  assign div8_en_o   = (st_q != SIdle) && (st_q != SRelLow);
  assign ld_active_o = (st_q == SWide) || (st_q == SNarrow) || (st_q == SLocked);
  assign meas_o      = (st_q == SWide) && !meas_done_i;
  assign track_o     = (st_q == SLocked);
  assign lock_o      = lock_q && !ref_lost_q;
  assign state_o     = st_q;

endmodule
