// BONIQ boniq_ctrl: the loop logic of the macro, in one clk_log domain (ref/2, 121.9-128.1 MHz).
//
// Parts: seq (sequencer), band_search (pvt and acq search by counting, with the R8 checks and
// the amplitude), pi_filter (loop filter, count pull-in and bang-bang), mash111 (tfb dither),
// lock_det (lock and loss of lock), recentre (acq unit in tib codes, tracking re-centre),
// trim_seq (duty and skew trim of qdiv), regs (register port).
//
// Clock-domain crossings, all into clk_log:
//  - div8's state s3..s0 (clocked by DCO/4) is read as a Johnson code: one bit changes a step,
//    so it is a Gray code of the position 0..7, and a flop that samples it during a change
//    returns the old or the new state, never a third one. pi_filter passes it through two flops
//    and decodes it there; every count (band search, pull-in, lock detector) is taken from that
//    one synchroniser (pi_filter's cnt_step_o), so they never disagree.
//  - en, refok and the comparators pass through two flops; refok also sets the reference-loss
//    flag asynchronously in seq, since clk_log stops with the reference.
// Bank outputs: pvt binary, acq, tib and tfb thermometer (bit k on = unit k on = more
// capacitance). tib and tfb are decoded from pi_filter's and mash111's registers as in
// boniq_cosim (the latency of the whole loop: decision to tank within 3 reference cycles), and acq
// from band_search's register in the same way: at a re-centre recentre steps acq and loads the
// integral for the same clk_log edge, so both reach the banks from that one register stage
// (design review R32; acq through one more register reached the bank a clk_log after tib, 1.8 MHz
// for a clk_log, a 2 ps jump).
// Loss of lock's run bound (design review R31): it follows the tib step through the measured
// ratio (acq unit in tib codes, which grows as the tib step shrinks): bound = RUNMAX.slope x
// RATIO + RUNMAX.offset decisions, reset to 9.75 x RATIO. A 10 ps reference step, which the loop
// must ride through, took runs of 57-70 decisions at a 287 kHz tib step (ratio about 8.7), 67-83
// at 250 kHz (10.0) and 73-110 at 187 kHz (13.4), over 14, 12 and 14 seeded runs (the logic
// bench's step cases, signoff sim at 4b3661c): the proportional path alone takes 10 ps / (tib
// step / f_DCO x T_ref), 70, 80 and 107, and the bench DCO's noise spreads the runs. 9.75 x RATIO
// gives 83-86, 95-97 and 128-131: each run at least 1.21, 1.16 and 1.18 times under its bound.
// More margin cannot stand beside the run_bound case: after a 1 MHz step of the DCO lock falls
// about (bound - 24) reference cycles after fb passes 10 ps, 0.272 us at 95 against its 0.3 us,
// and 1.3 x would pass 0.3 us. The bound is formed in a register (RUNBOUND) and never falls
// under lock_det's floor (twice the lock criterion's run, the hysteresis).
module boniq_ctrl #(
  parameter logic [15:0] ID_VALUE = 16'hB010,
  localparam int unsigned PvtW    = 6,
  localparam int unsigned AmpW    = 4,
  localparam int unsigned AcqN    = 64,
  localparam int unsigned TibN    = 64,
  localparam int unsigned TfbN    = 8,
  localparam int unsigned DutyW   = 6,       // duty trim magnitude bits a side
  localparam int unsigned SkewW   = 6        // skew trim load bits a phase
) (
  input  logic                clk_i,        // clk_log
  input  logic                rst_ni,       // rst_n
  input  logic                en_i,         // en
  output logic                lock_o,       // lock
  // register port
  input  logic [4:0]          reg_addr_i,
  input  logic [15:0]         reg_wdata_i,
  input  logic                reg_we_i,
  output logic [15:0]         reg_rdata_o,
  // from the analog macro
  input  logic [1:0]          bb_i,         // {bb1, bb0}: earlier, later decision; 1 = fb early
  input  logic                refok_i,
  input  logic [3:0]          cnt_state_i,  // div8 state s3..s0
  input  logic                cmp_di_i,
  input  logic                cmp_dq_i,
  input  logic                cmp_iq_i,
  // to the analog macro
  output logic                div8_en_o,
  output logic [AmpW-1:0]     amp_o,
  output logic [PvtW-1:0]     pvt_o,
  output logic [AcqN-1:0]     acq_o,        // a0..a63
  output logic [TibN-1:0]     tib_o,        // t0..t63
  output logic [TfbN-1:0]     tfb_o,        // f0..f7
  output logic                chop_d_o,
  output logic                chop_q_o,
  output logic                ck_cmp_o,
  output logic [SkewW-1:0]    si_o,
  output logic [SkewW-1:0]    sq_o,
  output logic [DutyW-1:0]    pi_o,
  output logic [DutyW-1:0]    ni_o,
  output logic [DutyW-1:0]    pq_o,
  output logic [DutyW-1:0]    nq_o
);

  localparam int unsigned TibW     = 7;
  localparam int unsigned FracW    = 16;
  localparam int unsigned WordW    = TibW + FracW;
  localparam int unsigned AcqW     = 7;
  localparam int unsigned TfbW     = 3;
  localparam int unsigned DutyCw   = DutyW + 1;            // signed duty code
  localparam int unsigned SkewCw   = SkewW + 1;            // signed skew code
  localparam int unsigned SkewN    = (1 << SkewW) - 1;     // largest skew code
  localparam int unsigned RunW     = 10;                   // run bound, decisions
  localparam int unsigned TibPreset  = 32;
  localparam int unsigned FracPreset = 32768;              // mid code: 32.5 tib steps
  localparam int unsigned KpNarrowQ3 = 8;
  localparam int unsigned KiNarrowSh = 8;
  localparam int unsigned KiWideSh   = 4;
  localparam logic [WordW-1:0] MidWord = (WordW'(TibPreset) << FracW) | WordW'(FracPreset);

  // ---------------------------------------------------------------------------------------------
  // Synchronisers
  logic [1:0] en_sync_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      en_sync_q <= '0;
    end else begin
      en_sync_q <= {en_sync_q[0], en_i};
    end
  end

  // ---------------------------------------------------------------------------------------------
  // Nets between the parts
  logic             bs_start, bs_abort, clr_boost, bs_busy, bs_done, bs_fail, bs_retry;
  logic [PvtW-1:0]  pvt;
  logic [AcqW-1:0]  acq;
  logic [AmpW-1:0]  amp;
  logic [2:0]       boost;
  logic             cnt_mode, narrow, slew, hold, load_mid, pull_up, pull_dn, div8_en;
  logic             ld_active, meas, rc_clear, track, trim_start, lock;
  logic [3:0]       seq_state;
  logic [7:4]       seq_evt;
  logic [TibW-1:0]  tib;
  logic [FracW-1:0] frac;
  logic [WordW-1:0] integ;
  logic [2:0]       cnt_step;
  logic signed [15:0] cnt_err;
  logic [TfbW-1:0]  tfb;
  logic             lock_ok, lol;
  logic [2:0]       lol_why;
  logic             rc_up, rc_dn, rc_load, rc_done, rc_err, rc_event, rc_guard;
  logic [WordW-1:0] rc_word, ratio;
  logic             trim_busy, trim_done;
  logic [1:0]       trim_fail;
  logic signed [DutyCw-1:0] duty_i, duty_q;
  logic signed [SkewCw-1:0] skew;
  logic             trim_en, recentre_en, ovr_band, ovr_fine, ovr_trim, restart;
  logic [15:0]      ovr_band_val, ovr_fine_val, ovr_trim_val, ovr_skew_val;
  logic [11:0]      gear;
  logic [15:0]      run_max;
  logic [RunW-1:0]  run_bound_q;
  logic [9:0]       err;

  seq u_seq (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .en_i         (en_sync_q[1]),
    .refok_i      (refok_i),
    .restart_i    (restart),
    .trim_en_i    (trim_en),
    .gear_i       (gear),
    .bb_i         (bb_i),
    .bs_done_i    (bs_done),
    .bs_fail_i    (bs_fail),
    .bs_start_o   (bs_start),
    .bs_abort_o   (bs_abort),
    .clr_boost_o  (clr_boost),
    .cnt_err_i    (cnt_err),
    .integ_tib_i  (integ[WordW-1:FracW]),
    .acq_i        (acq),
    .cnt_mode_o   (cnt_mode),
    .narrow_o     (narrow),
    .slew_o       (slew),
    .hold_o       (hold),
    .load_mid_o   (load_mid),
    .acq_up_o     (pull_up),
    .acq_dn_o     (pull_dn),
    .div8_en_o    (div8_en),
    .lock_ok_i    (lock_ok),
    .lol_i        (lol),
    .trim_done_i  (trim_done),
    .trim_fail_i  ((|trim_fail) && !ovr_trim),
    .meas_done_i  (rc_done),
    .ld_active_o  (ld_active),
    .meas_o       (meas),
    .rc_clear_o   (rc_clear),
    .track_o      (track),
    .trim_start_o (trim_start),
    .lock_o       (lock),
    .state_o      (seq_state),
    .evt_o        (seq_evt)
  );

  band_search u_band_search (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .start_i     (bs_start),
    .abort_i     (bs_abort),
    .clr_boost_i (clr_boost),
    .cnt_step_i  (cnt_step),
    .acq_up_i    (pull_up || rc_up),
    .acq_dn_i    (pull_dn || rc_dn),
    .busy_o      (bs_busy),
    .done_o      (bs_done),
    .fail_o      (bs_fail),
    .retry_o     (bs_retry),
    .pvt_o       (pvt),
    .acq_o       (acq),
    .amp_o       (amp),
    .boost_o     (boost)
  );

  pi_filter #(
    .TIB_PRESET      (TibPreset),
    .FRAC_PRESET     (FracPreset),
    .KP_NARROW_Q3    (KpNarrowQ3),
    .KI_NARROW_SHIFT (KiNarrowSh),
    .KI_WIDE_SHIFT   (KiWideSh)
  ) u_pi_filter (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .cnt_mode_i  (cnt_mode),
    .narrow_i    (narrow),
    .slew_i      (slew),
    .bb_i        (bb_i),
    .cnt_state_i (cnt_state_i),
    .hold_i      (hold),
    .load_i      (load_mid || rc_load),
    .load_word_i (load_mid ? MidWord : rc_word),
    .tib_o       (tib),
    .frac_o      (frac),
    .integ_o     (integ),
    .cnt_step_o  (cnt_step),
    .cnt_err_o   (cnt_err)
  );

  mash111 u_mash111 (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .frac_i (frac),
    .tfb_o  (tfb)
  );

  lock_det u_lock_det (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .active_i   (ld_active),
    .narrow_i   (narrow),
    .bb_i       (bb_i),
    .cnt_step_i (cnt_step),
    .tib_i      (tib),
    .integ_i    (integ),
    .run_max_i  (run_bound_q),
    .run_guard_i(rc_guard),
    .lock_ok_o  (lock_ok),
    .lol_o      (lol),
    .lol_why_o  (lol_why)
  );

  recentre u_recentre (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .meas_i      (meas),
    .clear_i     (rc_clear),
    .track_i     (track && recentre_en),
    .bb_i        (bb_i),
    .integ_i     (integ),
    .tib_i       (tib),
    .acq_i       (acq),
    .acq_up_o    (rc_up),
    .acq_dn_o    (rc_dn),
    .load_o      (rc_load),
    .load_word_o (rc_word),
    .done_o      (rc_done),
    .ratio_err_o (rc_err),
    .ratio_o     (ratio),
    .event_o     (rc_event),
    .guard_o     (rc_guard)
  );

  trim_seq #(
    .DUTY_W (DutyW),
    .SKEW_W (SkewW)
  ) u_trim_seq (
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .start_i  (trim_start),
    .cmp_di_i (cmp_di_i),
    .cmp_dq_i (cmp_dq_i),
    .cmp_iq_i (cmp_iq_i),
    .chop_d_o (chop_d_o),
    .chop_q_o (chop_q_o),
    .ck_cmp_o (ck_cmp_o),
    .duty_i_o (duty_i),
    .duty_q_o (duty_q),
    .skew_o   (skew),
    .busy_o   (trim_busy),
    .done_o   (trim_done),
    .fail_o   (trim_fail)
  );

  // ---------------------------------------------------------------------------------------------
  // Register views and events
  logic [15:0] status, band, fine, ratio_r, trim_r, skew_r;
  logic [9:1]  err_set;
  logic        rc_err_q, retry_seen;
  logic [1:0]  trim_fail_q;

  assign status  = {6'd0, |trim_fail, bs_fail, seq_state, rc_done, trim_done, refok_i, lock_o};
  assign band    = {1'b0, acq, 2'b00, pvt};
  assign fine    = {amp, 1'b0, tfb, 1'b0, tib};
  assign ratio_r = 16'(ratio >> 8);                        // Q8.8 of the Q.16 ratio
  assign trim_r  = {1'b0, 7'(duty_q), 1'b0, 7'(duty_i)};
  assign skew_r  = {9'd0, 7'(skew)};

  // run bound: RUNMAX's slope (Q4.4) x RATIO (Q8.8) plus its offset, in decisions, saturated; a
  // register stage keeps the product off lock_det's path (RATIO changes once a lock, RUNMAX on
  // a write)
  logic [23:0] run_prod;
  logic [12:0] run_sum;
  assign run_prod = 24'(run_max[7:0]) * 24'(ratio_r);
  assign run_sum  = 13'(run_prod[23:12]) + 13'(run_max[15:8]);
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      run_bound_q <= '1;
    end else begin
      run_bound_q <= (run_sum > 13'(2 ** RunW - 1)) ? '1 : run_sum[RunW-1:0];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rc_err_q    <= 1'b0;
      retry_seen  <= 1'b0;
      trim_fail_q <= '0;
    end else begin
      rc_err_q    <= rc_err;
      retry_seen  <= bs_retry;
      trim_fail_q <= trim_fail;
    end
  end

  assign err_set[1]   = retry_seen;
  assign err_set[2]   = bs_fail;
  assign err_set[3]   = rc_err && !rc_err_q;
  assign err_set[7:4] = seq_evt[7:4];
  assign err_set[8]   = trim_fail[0] && !trim_fail_q[0];
  assign err_set[9]   = trim_fail[1] && !trim_fail_q[1];

  regs #(
    .ID_VALUE    (ID_VALUE),
    .GAINS_VALUE ({4'(KiWideSh), 4'(KiNarrowSh), 8'(KpNarrowQ3)})
  ) u_regs (
    .clk_i         (clk_i),
    .rst_ni        (rst_ni),
    .reg_addr_i    (reg_addr_i),
    .reg_wdata_i   (reg_wdata_i),
    .reg_we_i      (reg_we_i),
    .reg_rdata_o   (reg_rdata_o),
    .status_i      (status),
    .band_i        (band),
    .fine_i        (fine),
    .frac_i        (frac),
    .ratio_i       (ratio_r),
    .trim_i        (trim_r),
    .boost_i       (16'(boost)),
    .skew_i        (skew_r),
    .runbound_i    (16'(run_bound_q)),
    .err_set_i     (err_set),
    .trim_en_o     (trim_en),
    .recentre_en_o (recentre_en),
    .ovr_band_o    (ovr_band),
    .ovr_fine_o    (ovr_fine),
    .ovr_trim_o    (ovr_trim),
    .restart_o     (restart),
    .ovr_band_val_o(ovr_band_val),
    .ovr_fine_val_o(ovr_fine_val),
    .ovr_trim_val_o(ovr_trim_val),
    .ovr_skew_val_o(ovr_skew_val),
    .gear_o        (gear),
    .run_max_o     (run_max),
    .err_o         (err)
  );

  // ---------------------------------------------------------------------------------------------
  // Outputs to the macro
  logic [AcqW-1:0]  acq_out;
  logic [TibW-1:0]  tib_out;
  logic [TfbW-1:0]  tfb_out;
  logic             div8_en_q;
  logic signed [DutyCw-1:0] di_out, dq_out;
  logic signed [SkewCw-1:0] sk_out;

  always_comb begin
    pvt_o   = ovr_band ? ovr_band_val[PvtW-1:0] : pvt;
    acq_out = ovr_band ? ovr_band_val[8 +: AcqW] : acq;
    amp_o   = ovr_band ? ovr_fine_val[12 +: AmpW] : amp;
    tib_out = ovr_fine ? ovr_fine_val[TibW-1:0] : tib;
    tfb_out = ovr_fine ? ovr_fine_val[8 +: TfbW] : tfb;
    di_out  = ovr_trim ? signed'(ovr_trim_val[0 +: DutyCw]) : duty_i;
    dq_out  = ovr_trim ? signed'(ovr_trim_val[8 +: DutyCw]) : duty_q;
    sk_out  = ovr_trim ? signed'(ovr_skew_val[0 +: SkewCw]) : skew;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div8_en_q <= 1'b0;
    end else begin
      div8_en_q <= div8_en;
    end
  end

  always_comb begin
    for (int unsigned k = 0; k < AcqN; k++) begin
      acq_o[k] = (k < 32'(acq_out));
    end
    for (int unsigned k = 0; k < TibN; k++) begin
      tib_o[k] = (k < 32'(tib_out));
    end
    for (int unsigned k = 0; k < TfbN; k++) begin
      tfb_o[k] = (k < 32'(tfb_out));
    end
  end

  // Duty: magnitude on the p side lowers the phase's duty, on the n side raises it.
  function automatic logic [DutyW-1:0] mag_p(input logic signed [DutyCw-1:0] c);
    return (c < 0) ? DutyW'(-c) : '0;
  endfunction
  function automatic logic [DutyW-1:0] mag_n(input logic signed [DutyCw-1:0] c);
    return (c > 0) ? DutyW'(c) : '0;
  endfunction

  logic [SkewCw:0] sk_u;    // skew code + N: 0..2N
  always_comb begin
    sk_u = (SkewCw+1)'(signed'(sk_out)) + (SkewCw+1)'(SkewN);
  end

  assign pi_o      = mag_p(di_out);
  assign ni_o      = mag_n(di_out);
  assign pq_o      = mag_p(dq_out);
  assign nq_o      = mag_n(dq_out);
  assign sq_o      = SkewW'((sk_u + 1'b1) >> 1);
  assign si_o      = SkewW'(((SkewCw+1)'(2 * SkewN + 1) - sk_u) >> 1);
  assign div8_en_o = div8_en_q;
  assign lock_o    = lock;

  // Parts read by nothing else (kept for the register view or the bench).
  logic unused;
  assign unused = ^{bs_busy, trim_busy, rc_event, lol_why, err, ovr_fine_val[11], ovr_fine_val[7],
                    ovr_band_val[15], ovr_band_val[7:6], ovr_trim_val[15], ovr_trim_val[7],
                    ovr_skew_val[15:7], run_prod[11:0]};

endmodule
