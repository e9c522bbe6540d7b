// BONIQ lock_det: lock and loss-of-lock detection, in the clk_log domain.
//
// While active_i (bang-bang from the wide gear on: after div8's release and the slew that pulls
// its landing in, seq) it keeps:
//  - the count since the wide gear began: the sum of div8's state steps read as count errors
//    (-4..+3 a clk_log); in lock it stays within +-1 (the sampling grid of the state);
//  - the run of equal bang-bang decisions (two a clk_log, bb_i[1] first);
//  - over each window of LOCK_WIN clk_log cycles: the longest run, the tib codes seen, and
//    whether the count stayed within +-LOCK_CNT.
// lock_ok_o: the last whole window, in the narrow gear, had runs of at most RUN_LOCK decisions,
// an integral span of at most SETTLE_Q16 (the integral settled) and the count within +-LOCK_CNT.
// The integral's own span, not tib's: tib = integral + the proportional step (-1, 0 or +1 code)
// spans 3 codes whenever the integral's fraction straddles an integer, however settled, and lock
// then waited up to 9 us in the logic bench (case random_1).
// The logic cannot see picoseconds: a run of n equal decisions at the narrow gear's proportional
// step (one tib step, 250 kHz: 0.125 ps a reference cycle) walks the phase about n x 0.125 ps
// plus the integral's ramp, so 24 decisions bound |phase| to a few ps, inside the 10 ps of lock.
// lol_o (loss of lock), any of: the count leaves +-LOL_CNT; a run of equal decisions longer than
// run_max_i (narrow gear only, the wide gear runs long while it pulls in, and not while
// run_guard_i: after a re-centre); tib within
// EDGE_CODES of an end. The reference watchdog is seq's (refok).
// The run bound (design review R31) comes from boniq_ctrl, scaled by the measured tib step: the
// specification's 10 ps reference step, which the loop must ride through, takes a run of about
// 10 ps / (the phase a decision moves) = 80 decisions at a 250 kHz tib step and 107 at 187 kHz.
// Against the lock criterion (runs of at most RUN_LOCK) it keeps a hysteresis: a bound under
// RUN_FLOOR (2 RUN_LOCK) is taken as RUN_FLOOR.

module lock_det #(
  parameter int unsigned LOCK_WIN     = 128,   // clk_log cycles a lock window (1 us)
  parameter int unsigned RUN_LOCK     = 24,    // longest run of equal decisions in lock
  parameter int unsigned SETTLE_Q16   = 16384, // integral span over a window in lock: 0.25 code
                                               // (64 net decisions of the 256 a window)
  parameter int unsigned LOCK_CNT     = 1,     // count within +-1 in lock
  parameter int unsigned LOL_CNT      = 2,     // loss of lock past +-2 counts
  parameter int unsigned EDGE_CODES   = 4,     // loss of lock within 4 codes of a tib end
  parameter int unsigned RUN_FLOOR    = 2 * RUN_LOCK,  // the least run bound: hysteresis
  localparam int unsigned TibW        = 7,
  localparam int unsigned WordW       = 23,    // integral word, Q.16 tib codes
  localparam int unsigned RunW        = 10     // runs and bounds up to 1023 decisions
) (
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            active_i,     // bang-bang after the release
  input  logic            narrow_i,     // narrow gear (lock may be judged)
  input  logic [1:0]      bb_i,         // [1] earlier, [0] later; 1 = fb early
  input  logic [2:0]      cnt_step_i,   // synchronised Johnson state step mod 8
  input  logic [TibW-1:0] tib_i,
  input  logic [WordW-1:0] integ_i,     // pi_filter's integral word
  input  logic [RunW-1:0] run_max_i,    // run bound of loss of lock, decisions (boniq_ctrl)
  input  logic            run_guard_i,  // the run check rests (after a re-centre)
  output logic            lock_ok_o,
  output logic            lol_o,
  output logic [2:0]      lol_why_o     // [2] tib near an end, [1] run, [0] count
);

  localparam int unsigned CntW    = 8;
  localparam int unsigned WinW    = 10;
  localparam int unsigned TibMax  = 64;
  localparam int unsigned StepMod = 8;
  localparam int unsigned StepHi  = 3;    // steps read -4..+3

  localparam logic signed [CntW-1:0] StepHiS = CntW'(StepHi);
  localparam logic signed [CntW-1:0] StepModS = CntW'(StepMod);
  localparam logic signed [CntW-1:0] AccSat  = CntW'(64);      // acc saturates past +-64
  localparam logic signed [CntW-1:0] LockCnt = CntW'(LOCK_CNT);
  localparam logic signed [CntW-1:0] LolCnt  = CntW'(LOL_CNT);
  logic signed [CntW-1:0] step_err;
  always_comb begin
    step_err = CntW'($signed({1'b0, cnt_step_i}));
    if (step_err > StepHiS) begin
      step_err = step_err - StepModS;
    end
  end

  logic signed [CntW-1:0] acc_d, acc_q;
  logic [RunW-1:0]        run_d, run_q, run_mid, wrun_d, wrun_q;
  logic                   last_d, last_q;
  logic [WinW-1:0]        win_d, win_q;
  logic [WordW-1:0]       tmin_d, tmin_q, tmax_d, tmax_q;   // the integral's span
  logic                   cnt_in_d, cnt_in_q;
  logic                   lock_ok_d, lock_ok_q;

  function automatic logic [RunW-1:0] run_inc(input logic [RunW-1:0] run);
    return (run == '1) ? run : run + 1'b1;
  endfunction

  always_comb begin
    // acc saturates well past the loss-of-lock bound
    acc_d = acc_q;
    if (active_i) begin
      if ((acc_q < AccSat) && (acc_q > -AccSat)) begin
        acc_d = acc_q + step_err;
      end
    end else begin
      acc_d = '0;
    end

    run_mid = (bb_i[1] == last_q) ? run_inc(run_q) : RunW'(1);
    run_d   = (bb_i[0] == bb_i[1]) ? run_inc(run_mid) : RunW'(1);
    last_d  = bb_i[0];
    if (!active_i) begin
      run_d = '0;
    end

    // window statistics
    win_d     = win_q;
    wrun_d    = wrun_q;
    tmin_d    = tmin_q;
    tmax_d    = tmax_q;
    cnt_in_d  = cnt_in_q;
    lock_ok_d = lock_ok_q;
    if (!active_i || !narrow_i) begin
      win_d     = '0;
      wrun_d    = '0;
      tmin_d    = integ_i;
      tmax_d    = integ_i;
      cnt_in_d  = 1'b1;
      lock_ok_d = 1'b0;
    end else if (win_q == WinW'(LOCK_WIN - 1)) begin
      lock_ok_d = (wrun_q <= RunW'(RUN_LOCK)) && ((tmax_q - tmin_q) <= WordW'(SETTLE_Q16))
                  && cnt_in_q;
      win_d     = '0;
      wrun_d    = '0;
      tmin_d    = integ_i;
      tmax_d    = integ_i;
      cnt_in_d  = 1'b1;
    end else begin
      win_d  = win_q + 1'b1;
      wrun_d = (run_d > wrun_q) ? run_d : wrun_q;
      if (integ_i < tmin_q) begin
        tmin_d = integ_i;
      end
      if (integ_i > tmax_q) begin
        tmax_d = integ_i;
      end
      if ((acc_d > LockCnt) || (acc_d < -LockCnt)) begin
        cnt_in_d = 1'b0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q     <= '0;
      run_q     <= '0;
      last_q    <= 1'b0;
      win_q     <= '0;
      wrun_q    <= '0;
      tmin_q    <= '0;
      tmax_q    <= '0;
      cnt_in_q  <= 1'b1;
      lock_ok_q <= 1'b0;
    end else begin
      acc_q     <= acc_d;
      run_q     <= run_d;
      last_q    <= last_d;
      win_q     <= win_d;
      wrun_q    <= wrun_d;
      tmin_q    <= tmin_d;
      tmax_q    <= tmax_d;
      cnt_in_q  <= cnt_in_d;
      lock_ok_q <= lock_ok_d;
    end
  end

  assign lol_why_o[0] = active_i && ((acc_q > LolCnt) || (acc_q < -LolCnt));
  logic [RunW-1:0] run_bound;
  assign run_bound    = (run_max_i < RunW'(RUN_FLOOR)) ? RunW'(RUN_FLOOR) : run_max_i;
  assign lol_why_o[1] = active_i && narrow_i && !run_guard_i && (run_q > run_bound);
  assign lol_why_o[2] = active_i && ((tib_i < TibW'(EDGE_CODES))
                                     || (tib_i > TibW'(TibMax - EDGE_CODES)));
  assign lol_o        = |lol_why_o;
  assign lock_ok_o    = lock_ok_q;

endmodule
