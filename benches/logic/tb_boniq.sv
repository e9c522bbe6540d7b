// BONIQ logic bench: boniq_ctrl against a behavioural macro (benches/logic.py runs it).
//
// The macro model, in the phase domain (no carrier):
//  - DCO: f = 1 / (2 pi sqrt(L (C0 + C))), C from the codes (pvt binary 6.6 fF a code, acq
//    414 aF a unit, tib and tfb 41.4 aF a pair): 9.6 GHz with every bank off, 40 MHz a pvt code,
//    2.5 MHz an acq unit and 250 kHz a tib pair near 8 GHz (the architecture's frequency plan);
//    C0 scaled by the case's process offset; a drift term; white frequency noise each ns.
//    theta counts DCO/4 cycles (the divider chain's clock): it advances at f/4.
//  - Dead DCO (amp below amp_start): the tank does not oscillate and the CML divider free-runs
//    at f_self, whatever the codes (design review R8). Edge dropping: above f_drop(amp) the
//    divider counts only 3 of 4 DCO/4 edges.
//  - div8: free-running Johnson counter on theta while en; en sampled on a ref rise: held at
//    s = 1111 while low; after the releasing ref edge the first ck edge is swallowed by the
//    retime flop, and fb rises on the 7th counted edge (4 ns after ref at 8 GHz).
//  - bbpd and retime: at each ref rise, d = fb early (the wrapped phase of fb against ref plus
//    sampler noise); at ref fall bb1 <= bb0, bb0 <= d; clk_log = ref/2; refok falls when no ref
//    edge came for REFOK_LOSS_PS and rises after three ref edges.
//  - tib and tfb pairs: 41.4 aF each, 250 kHz at 8 GHz, scaled by the case (tib_khz) to the
//    ends of the tib step the varpair bench measures (187 and 287 kHz over its 24 runs).
//  - qdiv, duty_det, iq_det, cmp: duty of I and Q (0.1 % a code), Q lag (0.15 degree a code),
//    detector gains 6 mV a % and 2.19 mV a degree, sign flipped by chop, a first-order average
//    (6 ns), comparator offsets planted by the case, 0.3 mV rms comparator noise.
// Every case is chosen by +case=NAME, its random draws by +seed=N (fixed by logic.py).
// The bench prints lines "RESULT name pass|fail why" and "INFO ..." that logic.py parses.

`timescale 1ps / 1fs

module tb_boniq;

  // ---------------------------------------------------------------------------------------------
  // Case set-up
  string  case_name;
  integer seed;
  real    t_ref_ps;            // reference period
  real    proc_ofs;            // relative C0 offset (process)
  real    f_drift;             // Hz, added to the DCO (drift and injected steps)
  real    drift_rate;          // Hz a ns
  integer amp_start;           // amp code at which the DCO starts (0: always)
  real    f_self;              // Hz at DCO/4, the free-running divider of a dead DCO
  real    f_drop0;             // Hz at DCO/4 above which the divider drops edges, at amp 6
  real    f_drop_step;         // Hz a code of amp
  real    duty_i0, duty_q0, skew0;        // divider errors: %, %, degrees
  real    off_di, off_dq, off_iq;         // comparator offsets, mV
  real    samp_off_ps;                    // sampler offset
  real    rel_lo_ps;                      // div8's release window from rel_lo_ps (fb minus ref) ...
  bit     rel_set;                        // ... when set; else centred on ref (+-250 ps at 8 GHz)

  // ---------------------------------------------------------------------------------------------
  // DUT
  logic        clk_log, rst_n, en, ref_clk;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;
  logic [1:0]  bb;
  logic        refok;
  logic [3:0]  s_state;
  logic        cmp_di, cmp_dq, cmp_iq;
  logic        div8_en, lock;
  logic [3:0]  amp;
  logic [5:0]  pvt;
  logic [63:0] acq_t, tib_t;
  logic [7:0]  tfb_t;
  logic        chop_d, chop_q, ck_cmp;
  logic [5:0]  si, sq, pi, ni, pq, nq;
  // the reset case drives X on every input but refok (low while rst_n is low, retime's watchdog)
  bit          x_in;
  wire         en_dut        = x_in ? 1'bx : en;
  wire [4:0]   reg_addr_dut  = x_in ? 5'bx : reg_addr;
  wire [15:0]  reg_wdata_dut = x_in ? 16'bx : reg_wdata;
  wire         reg_we_dut    = x_in ? 1'bx : reg_we;
  wire [1:0]   bb_dut        = x_in ? 2'bx : bb;
  wire [3:0]   s_state_dut   = x_in ? 4'bx : s_state;
  wire         cmp_di_dut    = x_in ? 1'bx : cmp_di;
  wire         cmp_dq_dut    = x_in ? 1'bx : cmp_dq;
  wire         cmp_iq_dut    = x_in ? 1'bx : cmp_iq;

  boniq_ctrl dut (
    .clk_i       (clk_log),
    .rst_ni      (rst_n),
    .en_i        (en_dut),
    .lock_o      (lock),
    .reg_addr_i  (reg_addr_dut),
    .reg_wdata_i (reg_wdata_dut),
    .reg_we_i    (reg_we_dut),
    .reg_rdata_o (reg_rdata),
    .bb_i        (bb_dut),
    .refok_i     (refok),
    .cnt_state_i (s_state_dut),
    .cmp_di_i    (cmp_di_dut),
    .cmp_dq_i    (cmp_dq_dut),
    .cmp_iq_i    (cmp_iq_dut),
    .div8_en_o   (div8_en),
    .amp_o       (amp),
    .pvt_o       (pvt),
    .acq_o       (acq_t),
    .tib_o       (tib_t),
    .tfb_o       (tfb_t),
    .chop_d_o    (chop_d),
    .chop_q_o    (chop_q),
    .ck_cmp_o    (ck_cmp),
    .si_o        (si),
    .sq_o        (sq),
    .pi_o        (pi),
    .ni_o        (ni),
    .pq_o        (pq),
    .nq_o        (nq)
  );

  // ---------------------------------------------------------------------------------------------
  // Oscillator and divider model
  localparam real PI      = 3.141592653589793;
  localparam real C_ALL0  = 0.46e-12;          // tank with every bank off
  localparam real L_TANK  = 1.0 / ((2.0 * PI * 9.6e9) ** 2 * C_ALL0);
  localparam real C_PVT   = 6.6e-15;
  localparam real C_ACQ   = 414.0e-18;
  localparam real C_TIB   = 41.4e-18;          // 250 kHz at 8 GHz
  real    c_tib;          // this case's tib and tfb pair (C_TIB x tib_khz / 250)
  real    tib_khz;
  localparam real JIT_PS  = 0.05;              // white FM: rms time step a ns
  localparam real SAMP_RMS_PS = 0.3;
  localparam real REFOK_LOSS_PS = 12000.0;     // watchdog: 3 fb cycles without ref

  real    theta;          // counted DCO/4 cycles (what the divider sees)
  real    theta_true;     // the tank's DCO/4 cycles
  real    rate_div;       // counted cycles a ps
  real    rate_true;
  real    t_last;         // ps
  real    f_dco;          // tank frequency, Hz (0 when dead)
  bit     released;       // div8 running since a release
  bit     held;           // div8 held (en low seen on a ref rise)
  real    theta_rel;      // floor(theta) at the releasing edge + 1
  real    t_rel;          // ps, the releasing ref edge
  integer k_ref;          // ref edges since the release
  bit     dead, dropping;

  function automatic integer count_bits(input logic [63:0] v);
    integer n;
    n = 0;
    for (int i = 0; i < 64; i++) n += v[i];
    return n;
  endfunction

  // The outputs as a reset leaves them (lock and div8_en low, every code at mid range, the register
  // port and ck_cmp at 0): 1 if so, and the outputs as a line for the verdict.
  task automatic in_reset_state(output bit ok, output string line);
    $sformat(line, "lock %b div8_en %b tib %0d pvt %0d acq %0d rdata %h ck_cmp %b", lock, div8_en,
             count_bits(tib_t), pvt, count_bits(acq_t), reg_rdata, ck_cmp);
    ok = (lock === 1'b0) && (div8_en === 1'b0) && (count_bits(tib_t) == 32) && (pvt === 6'd32)
         && (count_bits(acq_t) == 32) && (reg_rdata === 16'h0) && (ck_cmp === 1'b0);
  endtask

  function automatic real cap_now();
    return pvt * C_PVT + count_bits(acq_t) * C_ACQ
           + (count_bits(tib_t) + count_bits({56'd0, tfb_t})) * c_tib;
  endfunction

  // The tank's frequency at given codes (the drift and injected steps left out).
  function automatic real f_at(input integer p, input integer a, input integer t, input integer f);
    return 1.0 / (2.0 * PI * $sqrt(L_TANK * (C_ALL0 * (1.0 + proc_ofs) + p * C_PVT + a * C_ACQ
                                             + (t + f) * c_tib)));
  endfunction

  task automatic advance(input real t);
    theta      += rate_div  * (t - t_last);
    theta_true += rate_true * (t - t_last);
    t_last      = t;
  endtask

  task automatic set_rates();
    real f4;
    f_dco = 1.0 / (2.0 * PI * $sqrt(L_TANK * (C_ALL0 * (1.0 + proc_ofs) + cap_now()))) + f_drift;
    dead  = (amp < amp_start);
    f4    = f_dco / 4.0;
    if (dead) begin
      rate_true = 0.0;
      rate_div  = f_self * 1e-12;
      dropping  = 1'b0;
    end else begin
      rate_true = f4 * 1e-12;
      dropping  = (f4 > f_drop0 + (amp - 6) * f_drop_step);
      rate_div  = dropping ? 0.75 * rate_true : rate_true;
    end
  endtask

  always @(amp or pvt or acq_t or tib_t or tfb_t) begin
    advance($realtime);
    set_rates();
  end

  // Noise and drift, every ns.
  real gauss;
  initial begin
    #1000;
    forever begin
      advance($realtime);
      gauss  = $dist_normal(seed, 0, 1000000) / 1.0e6;
      theta += JIT_PS * gauss * rate_div;
      theta_true += JIT_PS * gauss * rate_true;
      f_drift += drift_rate;
      set_rates();
      #1000;
    end
  end

  // The tank's mean frequency over the last microsecond (the tfb dither moves it each clk_log).
  real f_avg, th_1us;
  initial begin
    f_avg = 0; th_1us = 0;
    forever begin
      #1.0e6;
      advance($realtime);
      f_avg  = (theta_true - th_1us) * 4.0 * 1.0e6;
      th_1us = theta_true;
    end
  end

  // Johnson state of a position 0..7.
  function automatic logic [3:0] johnson(input integer p);
    case (p)
      0: return 4'b0000;
      1: return 4'b0001;
      2: return 4'b0011;
      3: return 4'b0111;
      4: return 4'b1111;
      5: return 4'b1110;
      6: return 4'b1100;
      default: return 4'b1000;
    endcase
  endfunction

  function automatic integer pmod8(input real x);
    real f;
    f = $floor(x);
    return int'(f - 8.0 * $floor(f / 8.0));
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Reference, retime, bbpd, div8
  bit     ref_run;
  real    ref_shift_ps;        // the next ref edge comes this much later (a reference phase step)
  real    ref_last_edge;       // ps
  integer ref_edges_back;      // ref edges since a stop
  bit     d_now, bb0, bb1;
  real    e_ps;                // fb minus ref (+ = fb early), wrapped, at the last ref edge
  real    e_raw;               // unwrapped, fb cycles
  bit     e_valid;
  real    worst_after_lock;
  bit     slipped;
  integer releases;            // div8's releases, and where fb landed (+ = early)
  real    worst_land_ps, last_land_ps;
  initial begin releases = 0; worst_land_ps = 0; last_land_ps = 0; end

  assign bb = {bb1, bb0};

  task automatic ref_pre(input real t_edge);
    real phi, n;
    advance($realtime);
    // fb phase and the sampler's decision at t_edge (codes do not change before it)
    theta      += rate_div  * (t_edge - t_last);
    theta_true += rate_true * (t_edge - t_last);
    t_last      = t_edge;
    // div8 enable, sampled on this ref rise
    if (!div8_en) begin
      held     = 1'b1;
      released = 1'b0;
    end else if (held) begin
      held      = 1'b0;
      released  = 1'b1;
      theta_rel = $floor(theta) + 1.0;
      t_rel     = t_edge;
      k_ref     = -2;                             // the releasing edge becomes -1
    end
    if (released) begin
      k_ref += 1;
      n      = theta - theta_rel;                  // counted edges since the release
      // fb rises half a ck cycle after the 7th counted edge: 3.75-4.25 ns after the releasing
      // ref edge at 8 GHz, div8's +-250 ps release window
      phi    = (n - 7.5) / 8.0;                    // fb phase, fb cycles (edge at integers)
      // a release window lo .. lo + t_ref/8 of fb minus ref, in place of -t_ref/16 .. +t_ref/16
      if (rel_set) phi = phi - (rel_lo_ps + t_ref_ps / 16.0) / t_ref_ps;
      e_raw  = phi - k_ref;                        // ref edge k_ref after the release
      e_ps   = (e_raw - $floor(e_raw + 0.5)) * t_ref_ps;
      e_valid = (k_ref > 1);
      if (k_ref == 0) begin                        // fb's first edge after the release
        releases += 1;
        if (absr(e_ps) > worst_land_ps) worst_land_ps = absr(e_ps);
        last_land_ps = e_ps;
      end
      if (lock && (e_raw > 0.5 || e_raw < -0.5)) slipped = 1'b1;
      d_now  = (e_ps + samp_off_ps + SAMP_RMS_PS * $dist_normal(seed, 0, 1000000) / 1.0e6) > 0.0;
      s_state = (n < 0.0) ? 4'b1111 : johnson((pmod8(n) + 4) % 8);
    end else begin
      e_valid = 1'b0;
      d_now   = $random(seed);
      s_state = held ? 4'b1111 : johnson(pmod8(theta));
    end
  endtask

  initial begin
    ref_clk = 0; clk_log = 0; bb0 = 0; bb1 = 0; refok = 0; held = 1; released = 0;
    ref_edges_back = 0;
    wait (ref_run);
    forever begin
      if (ref_run) begin
        #(t_ref_ps / 2.0 - 1.0 + ref_shift_ps);   // a reference phase step moves this edge
        ref_shift_ps = 0.0;
        ref_pre($realtime + 1.0);
        #1.0;
        ref_clk = 1;
        clk_log = ~clk_log;
        ref_last_edge = $realtime;
        ref_edges_back += 1;
        if (ref_edges_back >= 3 && rst_n) refok = 1;
        #(t_ref_ps / 2.0);
        ref_clk = 0;
        bb1 = bb0;
        bb0 = d_now;
      end else begin
        #1000.0;
      end
    end
  end

  // Watchdog of retime: refok low REFOK_LOSS_PS after the last ref edge, and while rst_n is low.
  initial begin
    forever begin
      #1000.0;
      if (!rst_n || ($realtime - ref_last_edge > REFOK_LOSS_PS)) begin
        refok = 0;
        ref_edges_back = 0;
      end
    end
  end

  // ---------------------------------------------------------------------------------------------
  // qdiv, detectors and comparators
  real v_di, v_dq, v_iq;
  real duty_i_now, duty_q_now, skew_now;

  function automatic real tgt_di();
    return (chop_d ? -6.0 : 6.0) * (duty_i0 + 0.1 * ($signed({1'b0, ni}) - $signed({1'b0, pi})));
  endfunction
  function automatic real tgt_dq();
    return (chop_d ? -6.0 : 6.0) * (duty_q0 + 0.1 * ($signed({1'b0, nq}) - $signed({1'b0, pq})));
  endfunction
  function automatic real tgt_iq();
    return (chop_q ? -2.19 : 2.19) * (skew0 + 0.15 * ($signed({1'b0, sq}) - $signed({1'b0, si})));
  endfunction

  initial begin
    v_di = 0; v_dq = 0; v_iq = 0; cmp_di = 0; cmp_dq = 0; cmp_iq = 0;
    forever begin
      #1000.0;
      v_di += (tgt_di() - v_di) * 0.1535;      // 1 - exp(-1/6)
      v_dq += (tgt_dq() - v_dq) * 0.1535;
      v_iq += (tgt_iq() - v_iq) * 0.1535;
    end
  end

  always @(posedge ck_cmp) begin
    cmp_di <= (v_di + off_di + 0.3 * $dist_normal(seed, 0, 1000000) / 1.0e6) > 0.0;
    cmp_dq <= (v_dq + off_dq + 0.3 * $dist_normal(seed, 0, 1000000) / 1.0e6) > 0.0;
    cmp_iq <= (v_iq + off_iq + 0.3 * $dist_normal(seed, 0, 1000000) / 1.0e6) > 0.0;
  end

  always @* begin
    duty_i_now = duty_i0 + 0.1 * ($signed({1'b0, ni}) - $signed({1'b0, pi}));
    duty_q_now = duty_q0 + 0.1 * ($signed({1'b0, nq}) - $signed({1'b0, pq}));
    skew_now   = skew0 + 0.15 * ($signed({1'b0, sq}) - $signed({1'b0, si}));
  end

  // ---------------------------------------------------------------------------------------------
  // Observers
  real    t_en, t_lock_first, t_lock_fall, t_lock_rise_last;
  integer lock_rises, lock_falls;
  real    t_trim_done, t_meas_done, t_last_trim_change, t_last_acq_change_before_lock;
  integer recentres_up, recentres_dn;
  real    t_last_recentre;
  bit     phase_bad_after_rc;
  real    worst_window;
  integer acq_pull_steps;

  initial begin
    t_lock_first = -1; t_lock_fall = -1; lock_rises = 0; lock_falls = 0;
    t_trim_done = -1; t_meas_done = -1; t_last_trim_change = -1;
    recentres_up = 0; recentres_dn = 0; t_last_recentre = -1; slipped = 0;
    worst_after_lock = 0; acq_pull_steps = 0;
  end

  always @(posedge lock) begin
    lock_rises += 1;
    t_lock_rise_last = $realtime;
    if (t_lock_first < 0) t_lock_first = $realtime;
  end
  always @(negedge lock) if (lock_rises > 0) begin
    lock_falls += 1;
    t_lock_fall = $realtime;
  end
  always @(posedge dut.trim_done) t_trim_done = $realtime;
  always @(posedge dut.rc_done) t_meas_done = $realtime;
  always @(si or sq or pi or ni or pq or nq) t_last_trim_change = $realtime;
  always @(posedge clk_log) begin
    if (dut.rc_event) begin
      if (dut.rc_up) recentres_up += 1;
      else recentres_dn += 1;
      t_last_recentre = $realtime;
    end
    if (dut.pull_up || dut.pull_dn) acq_pull_steps += 1;
  end
  // worst |e| while lock is high
  always @(posedge ref_clk) begin
    if (lock && e_valid) begin
      if ((e_ps > 0 ? e_ps : -e_ps) > worst_after_lock) worst_after_lock = (e_ps > 0 ? e_ps : -e_ps);
    end
  end

  // ---------------------------------------------------------------------------------------------
  // Observers of the reset, step and re-centre cases (design review R31, R32, R33)

  // Every output of boniq_ctrl, checked for X or Z on every change and every 500 ps once reset
  // has first been asserted (x_watch): a constant unknown shows no change.
  wire [222:0] outs_all = {lock, reg_rdata, div8_en, amp, pvt, acq_t, tib_t, tfb_t, chop_d, chop_q,
                           ck_cmp, si, sq, pi, ni, pq, nq};
  bit     x_watch;
  integer n_unknown;
  real    t_unknown_first;
  string  unknown_what;
  initial begin n_unknown = 0; t_unknown_first = -1; unknown_what = ""; x_watch = 0; end
  task automatic check_unknown();
    if (x_watch && $isunknown(outs_all)) begin
      n_unknown += 1;
      if (t_unknown_first < 0) begin
        t_unknown_first = $realtime;
        $sformat(unknown_what, "lock %b div8_en %b amp %b pvt %b rdata %h ck_cmp %b chop %b%b tib %h acq %h tfb %b si %b sq %b pi %b ni %b pq %b nq %b rst_n %b",
                 lock, div8_en, amp, pvt, reg_rdata, ck_cmp, chop_d, chop_q, tib_t, acq_t, tfb_t,
                 si, sq, pi, ni, pq, nq, rst_n);
      end
    end
  endtask
  always @(outs_all) check_unknown();
  initial forever begin #500; check_unknown(); end

  // At a re-centre both banks must take the same clk_log edge: rc_event is high in the cycle
  // before it, acq_o and tib_o change at it. The phase around it: the largest move of fb - ref
  // over the four reference edges after the re-centre's edge, from its value at that edge.
  real    t_acq_chg, t_tib_chg, rc_t_edge, rc_e0, rc_jump, rc_jump_worst;
  integer rc_events, rc_same, rc_after;
  bit     rc_pending;
  string  rc_first_miss;
  initial begin
    t_acq_chg = -1; t_tib_chg = -1; rc_events = 0; rc_same = 0; rc_pending = 0; rc_after = 99;
    rc_jump_worst = 0; rc_first_miss = "";
  end
  always @(acq_t) t_acq_chg = $realtime;
  always @(tib_t) t_tib_chg = $realtime;
  always @(posedge clk_log) begin
    if (dut.rc_event) begin
      rc_t_edge  = $realtime;
      rc_e0      = e_ps;
      rc_after   = 0;
      rc_pending = 1;
    end
  end
  always @(negedge clk_log) begin
    if (rc_pending) begin
      rc_pending = 0;
      rc_events += 1;
      if ((t_acq_chg == rc_t_edge) && (t_tib_chg == rc_t_edge)) begin
        rc_same += 1;
      end else if (rc_first_miss == "") begin
        $sformat(rc_first_miss, "at %.3f us: acq changed at %.3f us, tib at %.3f us",
                 rc_t_edge / 1e6, t_acq_chg / 1e6, t_tib_chg / 1e6);
      end
    end
  end
  always @(posedge ref_clk) begin
    if (rc_after < 4 && e_valid) begin
      rc_after += 1;
      rc_jump = absr(e_ps - rc_e0);
      if (rc_jump > rc_jump_worst) rc_jump_worst = rc_jump;
    end
  end

  // The acq unit as measured against the bench's own DCO at the codes of the measurement.
  real ratio_meas, ratio_true;
  initial begin ratio_meas = 0; ratio_true = 0; end
  always @(posedge dut.rc_done) begin
    ratio_meas = dut.ratio / 65536.0;
    ratio_true = (f_at(pvt, count_bits(acq_t), count_bits(tib_t), count_bits({56'd0, tfb_t}))
                  - f_at(pvt, count_bits(acq_t) + 1, count_bits(tib_t), count_bits({56'd0, tfb_t})))
                 / (f_at(pvt, count_bits(acq_t), count_bits(tib_t), count_bits({56'd0, tfb_t}))
                    - f_at(pvt, count_bits(acq_t), count_bits(tib_t) + 1, count_bits({56'd0, tfb_t})));
  end

  // The longest run of equal decisions lock_det has counted since run_watch_from.
  integer run_longest;
  real    run_watch_from;
  initial begin run_longest = 0; run_watch_from = 1.0e30; end
  always @(posedge clk_log) begin
    if ($realtime >= run_watch_from && dut.u_lock_det.run_q > run_longest) run_longest = dut.u_lock_det.run_q;
  end

  // ---------------------------------------------------------------------------------------------
  // Register port
  task automatic reg_write(input logic [4:0] a, input logic [15:0] d);
    @(negedge clk_log);
    reg_addr = a; reg_wdata = d; reg_we = 1;
    @(negedge clk_log);
    reg_we = 0;
  endtask

  task automatic reg_read(input logic [4:0] a, output logic [15:0] d);
    @(negedge clk_log);
    reg_addr = a; reg_we = 0;
    @(negedge clk_log);
    d = reg_rdata;
  endtask

  task automatic run_us(input real us);
    #(us * 1.0e6);
  endtask

  // ---------------------------------------------------------------------------------------------
  // Results
  integer fails;
  string  why;
  string  bad;             // the regs case's findings
  integer nbad;

  // Every case fails on an unknown output seen since its reset (x_watch).
  task automatic result(input string name, input bit ok, input string text);
    string full;
    full = text;
    if (n_unknown > 0) begin
      ok = 1'b0;
      full = $sformatf("%s | %0d unknown outputs, the first at %.4f us: %s", text, n_unknown,
                       t_unknown_first / 1e6, unknown_what);
    end
    $display("RESULT %s %s %s", name, ok ? "pass" : "fail", full);
    if (!ok) fails += 1;
  endtask

  function automatic real urand(input real lo, input real hi);
    return lo + (hi - lo) * (($random(seed) & 32'h7fffffff) / 2147483648.0);
  endfunction

  function automatic real absr(input real x);
    return x < 0 ? -x : x;
  endfunction

  function automatic real f_target();
    return 32.0e12 / t_ref_ps;
  endfunction

  // Lock judged from the model: lock high, fb within 10 ps of ref since it rose, no slip, and
  // the tank at the target frequency.
  task automatic judge_lock(input string name, input real t_limit_us, output bit ok,
                            output string text);
    real t_lock_us, ferr;
    ferr = f_avg - f_target();
    t_lock_us = (t_lock_first - t_en) / 1.0e6;
    ok = lock && (t_lock_first >= 0) && (t_lock_us <= t_limit_us) && (worst_after_lock < 10.0)
         && !slipped && (absr(ferr) < 0.1e6) && !dead && !dropping;
    $sformat(text, "lock %0d at %.2f us from en (limit %.1f), worst |fb-ref| in lock %.2f ps, mean f - target over the last us %.4f MHz, pvt %0d acq %0d tib %0d amp %0d, slip %0d",
             lock, t_lock_us, t_limit_us, worst_after_lock, ferr / 1e6, pvt, count_bits(acq_t),
             count_bits(tib_t), amp, slipped);
  endtask

  // trim residuals: within 1.5 steps of the null (0.15 %, 0.225 degree): the mean of two flip
  // codes lies within a step of the null, and the comparator's noise (0.3 mV rms, 0.05 % or
  // 0.14 degree) can move a flip code by one more
  task automatic judge_trim(output bit ok, output string text);
    ok = dut.trim_done && (absr(duty_i_now) <= 0.15) && (absr(duty_q_now) <= 0.15)
         && (absr(skew_now) <= 0.225);
    $sformat(text, "trim residuals duty I %.3f %%, duty Q %.3f %%, skew %.3f deg (planted %.2f %%, %.2f %%, %.2f deg; comparator offsets %.2f, %.2f, %.2f mV)",
             duty_i_now, duty_q_now, skew_now, duty_i0, duty_q0, skew0, off_di, off_dq, off_iq);
  endtask

  // Lock ordering (case 3): lock rose after trim and the measurement, and nothing moved after.
  task automatic judge_order(output bit ok, output string text);
    ok = (t_lock_first >= 0) && (t_trim_done >= 0) && (t_meas_done >= 0)
         && (t_lock_first > t_trim_done) && (t_lock_first > t_meas_done)
         && (t_last_trim_change < t_lock_first);
    $sformat(text, "trim done %.2f us, acq measured %.2f us, lock %.2f us, last trim code change %.2f us (from en)",
             (t_trim_done - t_en) / 1e6, (t_meas_done - t_en) / 1e6, (t_lock_first - t_en) / 1e6,
             (t_last_trim_change - t_en) / 1e6);
  endtask

  task automatic start(input real ref_mhz);
    t_ref_ps = 1.0e6 / ref_mhz;
    en = 0; rst_n = 1; reg_we = 0; reg_addr = 0; reg_wdata = 0;
    ref_run = 1;
    #1.0;
    rst_n = 0;                   // a clean falling edge, once every process waits on it
    #1.0;
    x_watch = 1;                 // every case: no unknown output from the reset on
    #19998.0;
    rst_n = 1;
    #50000.0;
    en = 1;
    t_en = $realtime;
  endtask

  // ---------------------------------------------------------------------------------------------
  // Helpers of the ref_stop and recentre cases
  real t_slip_first;
  initial t_slip_first = -1;
  always @(posedge slipped) t_slip_first = $realtime;
  function automatic bit slipped_since(input real t);
    return slipped && (t_slip_first >= t);
  endfunction

  // the first reference edge, with lock high, where fb is 10 ps or more from ref
  real t_cross10;
  initial t_cross10 = -1;
  always @(posedge ref_clk) begin
    if (lock && e_valid && (absr(e_ps) >= 10.0) && (t_cross10 < 0)) t_cross10 = $realtime;
  end

  // |fb - ref| from 1 us after each re-centre until the next one
  real worst_rc_ps;
  initial worst_rc_ps = 0;
  always @(posedge ref_clk) begin
    if (lock && e_valid && (t_last_recentre > 0) && ($realtime - t_last_recentre > 1.0e6)) begin
      if (absr(e_ps) > worst_rc_ps) worst_rc_ps = absr(e_ps);
    end
  end


`ifdef SLOW_TRIM
  // case 3: a trim slower than the acquisition, done within the run: 28 trials of 6-bit words
  // at 110 + 12 clk_log each end about 32 us from en
  defparam dut.u_trim_seq.SETTLE = 110;
`endif

  // ---------------------------------------------------------------------------------------------
  initial begin
    bit ok, ok2, ok3;
    string t1, t2, t3;
    logic [15:0] rd, rd2;
    logic [15:0] reg_before [0:18];
    logic [15:0] reg_after  [0:18];
    fails = 0;
    if (!$value$plusargs("case=%s", case_name)) case_name = "handoff";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    // $random's first draws from a small seed are small: stir the seed first
    seed = seed * 69069 + 1013904223;
    repeat (4) gauss = $random(seed);
    // defaults: a healthy macro
    proc_ofs = 0.0; f_drift = 0.0; drift_rate = 0.0; amp_start = 0; f_self = 1.93e9;
    f_drop0 = 3.0e9; f_drop_step = 0.05e9; samp_off_ps = 0.0; rel_lo_ps = 0.0; rel_set = 0;
    duty_i0 = 0.25; duty_q0 = -0.18; skew0 = 0.31; off_di = 1.1; off_dq = -0.8; off_iq = 0.7;
    tib_khz = 250.0; c_tib = C_TIB; ref_shift_ps = 0.0; x_in = 0;
    theta = 0; theta_true = 0; t_last = 0; rate_div = 0; rate_true = 0; f_dco = 8e9;
    reg_addr = 0; reg_wdata = 0; reg_we = 0; en = 0; rst_n = 0; ref_run = 0;

    if (case_name == "handoff") begin
      start(250.0);
      run_us(30);
      judge_lock("handoff", 20.0, ok, t1);
      judge_trim(ok2, t2);
      judge_order(ok3, t3);
      result("handoff", ok && ok2 && ok3 && lock_falls == 0,
             $sformatf("%s | %s | %s | lock falls %0d", t1, t2, t3, lock_falls));

    end else if (case_name.substr(0, 6) == "random_") begin
      real ref_mhz;
      ref_mhz = urand(243.75, 256.25);
      proc_ofs = urand(-0.03, 0.03);
      samp_off_ps = urand(-2.0, 2.0);
      duty_i0 = urand(-0.4, 0.4); duty_q0 = urand(-0.4, 0.4); skew0 = urand(-0.5, 0.5);
      off_di = urand(-1.5, 1.5); off_dq = urand(-1.5, 1.5); off_iq = urand(-0.6, 0.6);
      start(ref_mhz);
      run_us(30);
      judge_lock(case_name, 20.0, ok, t1);
      judge_trim(ok2, t2);
      judge_order(ok3, t3);
      result(case_name, ok && ok2 && ok3 && lock_falls == 0,
             $sformatf("ref %.3f MHz, process %+.2f %% | %s | %s | %s", 1e6 / t_ref_ps,
                       proc_ofs * 100, t1, t2, t3));

    end else if ((case_name.len() > 8) && (case_name.substr(0, 7) == "release_")) begin
      // design review R21: div8's release latency puts fb off ref by up to 900 ps at a corner
      // (sampler bench: -880..-380 ps at ff_cold, -19..+496 ps at ss_hot). release_early_K lands
      // fb in -900..-400 ps, release_late_K in 0..+500 ps (fb minus ref), at a random reference,
      // process and sampler offset as the random cases: lock within 20 us, and no loss of lock
      // nor pvt restart on the way.
      real ref_mhz;
      ref_mhz = urand(243.75, 256.25);
      proc_ofs = urand(-0.03, 0.03);
      samp_off_ps = urand(-2.0, 2.0);
      rel_set = 1;
      rel_lo_ps = (case_name.substr(8, 12) == "early") ? -900.0 : 0.0;
      start(ref_mhz);
      run_us(30);
      judge_lock(case_name, 20.0, ok, t1);
      reg_read(5'h02, rd);
      // the last landing inside the window (10 ps for the first reference cycle's drift)
      ok2 = (releases >= 2) && (-last_land_ps >= rel_lo_ps - 10.0)
            && (-last_land_ps <= rel_lo_ps + t_ref_ps / 8.0 + 10.0);
      result(case_name, ok && ok2 && (lock_falls == 0) && !rd[4] && !rd[5],
             $sformatf("ref %.3f MHz, process %+.2f %%, window %.0f..%.0f ps (fb minus ref), %0d releases, fb landed %+.1f ps early at the last, %.1f ps at the farthest | %s | ERR 0x%04h (loss_of_lock %0d, pvt_restart %0d)",
                       1e6 / t_ref_ps, proc_ofs * 100, rel_lo_ps, rel_lo_ps + t_ref_ps / 8.0, releases,
                       last_land_ps, worst_land_ps, t1, rd, rd[4], rd[5]));

    end else if (case_name == "dead_dco") begin
      // R8: the tank never starts; the CML divider free-runs at a plausible rate.
      amp_start = 99;
      start(250.0);
      run_us(40);
      reg_read(5'h02, rd);
      reg_read(5'h0E, rd2);
      result("dead_dco", (lock_rises == 0) && dut.bs_fail && rd[1] && rd[2] && (rd2 == 4),
             $sformatf("lock rises %0d, band search failed %0d, ERR 0x%04h (amp_retry %0d, dco_fail %0d), boost %0d, amp %0d",
                       lock_rises, dut.bs_fail, rd, rd[1], rd[2], rd2, amp));

    end else if (case_name == "dead_then_start") begin
      // R8: the tank starts only two amplitude codes above the table's.
      amp_start = 9;
      start(250.0);
      run_us(40);
      judge_lock("dead_then_start", 40.0, ok, t1);
      reg_read(5'h02, rd);
      result("dead_then_start", ok && rd[1] && !rd[2],
             $sformatf("%s | ERR 0x%04h (amp_retry %0d)", t1, rd, rd[1]));

    end else if (case_name == "drop_edges") begin
      // R8: the divider drops one DCO/4 edge in four above 2.0 GHz at amp 6 (8 GHz at the
      // tank), 50 MHz higher an amp code: the pvt trial at 8.55 GHz reads 6.4 GHz.
      f_drop0 = 2.0e9; f_drop_step = 0.05e9;
      start(250.0);
      run_us(40);
      judge_lock("drop_edges", 40.0, ok, t1);
      reg_read(5'h02, rd);
      result("drop_edges", ok && rd[1],
             $sformatf("%s | ERR 0x%04h (amp_retry %0d), boost %0d", t1, rd, rd[1], dut.boost));

    end else if (case_name == "drop_edges_always") begin
      // R8: the divider drops edges above 2.1 GHz at every amplitude: never locked onto.
      f_drop0 = 2.1e9; f_drop_step = 0.0;
      start(250.0);
      run_us(40);
      reg_read(5'h02, rd);
      result("drop_edges_always", (lock_rises == 0) && dut.bs_fail && rd[2],
             $sformatf("lock rises %0d, band search failed %0d, ERR 0x%04h", lock_rises,
                       dut.bs_fail, rd));

    end else if (case_name == "ref_stop") begin
      // R9: the reference stops for 1 us while locked, then returns at another phase.
      real t_stop, t_back, fall_us, back_us;
      start(250.0);
      run_us(25);
      judge_lock("ref_stop", 20.0, ok, t1);
      t_stop = $realtime;
      ref_run = 0;
      run_us(1.0);
      #(urand(0.0, t_ref_ps));
      ref_run = 1;
      t_back = $realtime;
      worst_after_lock = 0;
      wait (lock == 1 || ($realtime - t_back) > 25.0e6);
      run_us(25.0 - ($realtime - t_back) / 1.0e6);
      fall_us = (t_lock_fall - t_stop) / 1e6;
      back_us = (t_lock_rise_last - t_back) / 1e6;
      reg_read(5'h02, rd);
      result("ref_stop", ok && (t_lock_fall > t_stop) && (fall_us <= 0.3) && (lock_rises == 2)
             && (back_us <= 20.0) && lock && (worst_after_lock < 10.0) && rd[6] && !slipped_since(t_back),
             $sformatf("%s | stop: lock fell %.3f us after (limit 0.3) | return: lock back %.2f us after (limit 20), worst |fb-ref| in lock %.2f ps, ERR 0x%04h (ref_lost %0d)",
                       t1, fall_us, back_us, worst_after_lock, rd, rd[6]));

    end else if (case_name == "restart_pvt") begin
      // Case 1: the reference moves 2.5 % (200 MHz at the DCO, beyond acq's 160 MHz): tib and acq
      // cannot reach, and acquisition restarts from the pvt search.
      real t_step, back_us;
      integer pvt_before;
      start(250.0);
      run_us(25);
      judge_lock("restart_pvt", 20.0, ok, t1);
      pvt_before = pvt;
      t_step = $realtime;
      t_ref_ps = 1.0e6 / 256.25;
      wait (lock == 0 || ($realtime - t_step) > 5.0e6);
      wait (lock == 1 || ($realtime - t_step) > 45.0e6);
      worst_after_lock = 0;
      slipped = 0;
      back_us = (t_lock_rise_last - t_step) / 1e6;
      run_us(3);
      reg_read(5'h02, rd);
      judge_lock("restart_pvt", 99.0, ok2, t2);
      result("restart_pvt", ok && ok2 && rd[5] && rd[4] && (lock_rises == 2) && (pvt != pvt_before),
             $sformatf("before: %s | after the step to 256.25 MHz: lock back %.2f us later, pvt %0d -> %0d, ERR 0x%04h (loss_of_lock %0d, pvt_restart %0d) | %s",
                       t1, back_us, pvt_before, pvt, rd, rd[4], rd[5], t2));

    end else if (case_name == "lol_pullin") begin
      // Loss of lock that acq can reach: the reference moves +0.15 % (12 MHz at the DCO, past
      // tib's reach from where it stands): lock falls, the codes hold, and acquisition restarts
      // from count pull-in (acq steps there), not from the pvt search.
      real t_step, back_us;
      integer pvt_before, acq_before;
      start(250.0);
      run_us(25);
      judge_lock("lol_pullin", 20.0, ok, t1);
      pvt_before = pvt;
      acq_before = count_bits(acq_t);
      t_step = $realtime;
      t_ref_ps = 1.0e6 / 250.375;
      wait (lock == 0 || ($realtime - t_step) > 5.0e6);
      wait (lock == 1 || ($realtime - t_step) > 25.0e6);
      worst_after_lock = 0;
      slipped = 0;
      back_us = (t_lock_rise_last - t_step) / 1e6;
      run_us(3);
      reg_read(5'h02, rd);
      judge_lock("lol_pullin", 99.0, ok2, t2);
      result("lol_pullin", ok && ok2 && rd[4] && !rd[5] && (lock_rises == 2) && (back_us <= 20.0)
             && (pvt == pvt_before),
             $sformatf("before: %s | after the step to 250.375 MHz: lock back %.2f us later (limit 20), pvt %0d -> %0d, acq %0d -> %0d, ERR 0x%04h (loss_of_lock %0d, pvt_restart %0d) | %s",
                       t1, back_us, pvt_before, pvt, acq_before, count_bits(acq_t), rd, rd[4],
                       rd[5], t2));

    end else if (case_name == "run_bound") begin
      // A 1 MHz step of the DCO in lock (4 tib steps): the narrow gear's integral needs about a
      // thousand decisions to follow, while the count stays within +-2; the run bound must drop
      // lock within 0.3 us of fb first leaving ref by 10 ps (as for a reference loss, R9), and
      // acquisition restarts from count pull-in.
      real t_step, back_us, worst_before_fall, late_us;
      start(250.0);
      run_us(25);
      judge_lock("run_bound", 20.0, ok, t1);
      t_step = $realtime;
      worst_after_lock = 0;
      t_cross10 = -1;
      f_drift = 1.0e6;
      set_rates();
      wait (lock == 0 || ($realtime - t_step) > 10.0e6);
      worst_before_fall = worst_after_lock;
      late_us = (t_cross10 < 0) ? 0.0 : (t_lock_fall - t_cross10) / 1e6;
      reg_read(5'h02, rd);
      wait (lock == 1 || ($realtime - t_step) > 25.0e6);
      back_us = (t_lock_rise_last - t_step) / 1e6;
      worst_after_lock = 0;
      run_us(3);
      judge_lock("run_bound", 99.0, ok2, t2);
      result("run_bound", ok && ok2 && rd[4] && (lock_falls == 1) && (lock_rises == 2)
             && (late_us <= 0.3) && (back_us <= 20.0),
             $sformatf("before: %s | DCO +1 MHz: lock fell %.3f us after the step and %.3f us after fb first left ref by 10 ps (limit 0.3), worst |fb-ref| while lock was high %.2f ps, ERR 0x%04h, run bound %0d decisions, lock back %.2f us after the step (limit 20) | %s",
                       t1, (t_lock_fall - t_step) / 1e6, late_us, worst_before_fall, rd, dut.run_bound_q, back_us, t2));

    end else if (case_name == "acq_window") begin
      // Case 4: the DCO stands 12 MHz fast when the band search ends (its short early windows
      // took the wrong half, or a drift), beyond tib's +-8 MHz: count pull-in steps acq.
      integer acq_after_search;
      start(250.0);
      wait (dut.bs_done == 1);
      @(posedge clk_log);
      acq_after_search = count_bits(acq_t);
      f_drift = 12.0e6;
      set_rates();
      run_us(30);
      judge_lock("acq_window", 30.0, ok, t1);
      reg_read(5'h02, rd);
      result("acq_window", ok && rd[7] && !rd[5] && (acq_pull_steps >= 2),
             $sformatf("%s | acq after the search %0d, pull-in acq steps %0d, ERR 0x%04h (acq_pull %0d, pvt_restart %0d)",
                       t1, acq_after_search, acq_pull_steps, rd, rd[7], rd[5]));

    end else if (case_name == "lock_after_trim") begin
      // Case 3: a slow trim (SETTLE of 200 clk_log a decision, compiled in by logic.py): lock
      // waits for it, and no trim code or acq moves once lock is high.
      start(250.0);
      run_us(45);
      judge_lock("lock_after_trim", 45.0, ok, t1);
      judge_order(ok2, t2);
      judge_trim(ok3, t3);
      result("lock_after_trim", ok && ok2 && ok3 && (t_lock_first - t_en > 25.0e6),
             $sformatf("%s | %s | %s", t1, t2, t3));

    end else if (case_name == "chop_deadzone") begin
      // Case 2: comparator offsets larger than the divider's errors (a chopped decision sum would
      // tie anywhere within +-offset): 0.40 % duty and 0.55 degree of skew planted as offset.
      duty_i0 = 0.12; off_di = 2.4;       // 2.4 mV = 0.40 %
      duty_q0 = -0.15; off_dq = -2.4;
      skew0 = 0.20; off_iq = 1.2;         // 1.2 mV = 0.55 degree
      start(250.0);
      run_us(20);
      judge_trim(ok, t1);
      result("chop_deadzone", ok, $sformatf("%s | a chopped decision sum would tie anywhere within +-0.40 %% of duty and +-0.55 degree of skew around the null", t1));

    end else if (case_name == "recentre") begin
      // R5: a drift ramp after lock forces re-centres each way; lock stays high, no slip.
      real t_d0;
      bit  ph_ok;
      start(250.0);
      run_us(22);
      judge_lock("recentre", 20.0, ok, t1);
      t_d0 = $realtime;
      worst_after_lock = 0;
      drift_rate = 0.15e6 / 1000.0;       // +0.15 MHz a us (0.6 tib code a us)
      run_us(90);
      drift_rate = -0.15e6 / 1000.0;
      run_us(180);
      drift_rate = 0.0;
      run_us(3);
      result("recentre", ok && (lock_falls == 0) && lock && !slipped && (recentres_up >= 3)
             && (recentres_dn >= 3) && (worst_rc_ps < 10.0),
             $sformatf("%s | drift +-0.15 MHz/us: re-centres up %0d, down %0d, lock falls %0d, slip %0d, worst |fb-ref| from 1 us after each re-centre %.2f ps, worst in the whole ramp %.2f ps, ratio %.2f tib codes an acq unit",
                       t1, recentres_up, recentres_dn, lock_falls, slipped, worst_rc_ps,
                       worst_after_lock, dut.ratio / 65536.0));

    end else if (case_name == "regs") begin
      bad = ""; nbad = 0;
      start(250.0);
      en = 0;                      // the loop idle while the map is written
      run_us(1);
      reg_read(5'h0F, rd);
      if (rd != 16'hB010) begin nbad += 1; bad = {bad, $sformatf(" ID 0x%04h;", rd)}; end
      // read-write registers take and return their fields
      reg_write(5'h0B, 16'hFABC);  reg_read(5'h0B, rd);
      if (rd != 16'h0ABC) begin nbad += 1; bad = {bad, $sformatf(" GEAR 0x%04h;", rd)}; end
      reg_write(5'h0B, 16'd512);
      reg_read(5'h0C, rd);
      if (rd != 16'h009C) begin nbad += 1; bad = {bad, $sformatf(" RUNMAX reset 0x%04h;", rd)}; end
      reg_write(5'h0C, 16'h1234);  reg_read(5'h0C, rd);
      if (rd != 16'h1234) begin nbad += 1; bad = {bad, $sformatf(" RUNMAX 0x%04h;", rd)}; end
      reg_read(5'h12, rd);        // 0x34 = 3.25 x 10.0 + 0x12 = 18: 50 decisions
      if (rd != 16'd50) begin nbad += 1; bad = {bad, $sformatf(" RUNBOUND %0d (3.25 x 10.0 + 18 = 50);", rd)}; end
      reg_write(5'h0C, 16'h009C);
      reg_write(5'h08, 16'hFFFF);  reg_read(5'h08, rd);
      if (rd != 16'h7F3F) begin nbad += 1; bad = {bad, $sformatf(" OVR_BAND 0x%04h;", rd)}; end
      reg_write(5'h0A, 16'hFFFF);  reg_read(5'h0A, rd);
      if (rd != 16'h7F7F) begin nbad += 1; bad = {bad, $sformatf(" OVR_TRIM 0x%04h;", rd)}; end
      reg_write(5'h0A, 16'h0321);  reg_read(5'h0A, rd);
      if (rd != 16'h0321) begin nbad += 1; bad = {bad, $sformatf(" OVR_TRIM 0x%04h;", rd)}; end
      reg_write(5'h11, 16'hFFFF);  reg_read(5'h11, rd);
      if (rd != 16'h007F) begin nbad += 1; bad = {bad, $sformatf(" OVR_SKEW 0x%04h;", rd)}; end
      reg_write(5'h11, 16'h0005);
      reg_read(5'h12, rd);
      if (rd != 16'd97) begin nbad += 1; bad = {bad, $sformatf(" RUNBOUND %0d (9.75 x 10.0 = 97);", rd)}; end
      // the override drives the port
      reg_write(5'h08, 16'h1505);
      reg_write(5'h00, 16'h0007);
      @(negedge clk_log); @(negedge clk_log);
      if (pvt != 6'd5 || count_bits(acq_t) != 21) begin
        nbad += 1; bad = {bad, $sformatf(" override pvt %0d acq %0d;", pvt, count_bits(acq_t))};
      end
      reg_write(5'h00, 16'h0003);
      reg_read(5'h02, rd);
      if (rd[0]) begin nbad += 1; bad = {bad, " ERR.bad_write set by valid writes;"}; end
      // bad writes: read-only and unknown addresses change nothing and set ERR.bad_write
      for (int a = 0; a < 19; a++) begin
        if (a != 1 && a != 2 && a != 3 && a != 4 && a != 5 && a != 6 && a != 7 && a != 14 && a != 16 && a != 18) reg_read(5'(a), reg_before[a]);
      end
      reg_write(5'h01, 16'hFFFF);   // STATUS, read-only
      reg_write(5'h0F, 16'h0000);   // ID, read-only
      reg_write(5'h0D, 16'hFFFF);   // GAINS, read-only
      reg_write(5'h10, 16'hFFFF);   // SKEW, read-only
      reg_write(5'h12, 16'hFFFF);   // RUNBOUND, read-only
      reg_write(5'h13, 16'hFFFF);   // unknown
      reg_write(5'h1F, 16'hFFFF);   // unknown
      for (int a = 0; a < 19; a++) begin
        if (a != 1 && a != 2 && a != 3 && a != 4 && a != 5 && a != 6 && a != 7 && a != 14 && a != 16 && a != 18) begin
          reg_read(5'(a), reg_after[a]);
          if (reg_after[a] != reg_before[a]) begin
            nbad += 1; bad = {bad, $sformatf(" 0x%02h changed 0x%04h -> 0x%04h;", a, reg_before[a], reg_after[a])};
          end
        end
      end
      reg_read(5'h02, rd);
      if (!rd[0]) begin nbad += 1; bad = {bad, " ERR.bad_write not set;"}; end
      reg_read(5'h13, rd2);
      if (rd2 != 0) begin nbad += 1; bad = {bad, " unknown address reads non-zero;"}; end
      reg_write(5'h02, 16'h0001);   // write 1 clears
      reg_read(5'h02, rd2);
      if (rd2[0]) begin nbad += 1; bad = {bad, " ERR.bad_write not cleared;"}; end
      // then en: the loop locks; CTRL.restart drops lock and it locks again
      en = 1;
      t_en = $realtime;
      run_us(25);
      judge_lock("regs", 20.0, ok, t1);
      if (!ok) begin nbad += 1; bad = {bad, $sformatf(" after en: %s;", t1)}; end
      reg_write(5'h00, 16'h0023);
      @(negedge clk_log); @(negedge clk_log);
      if (lock) begin nbad += 1; bad = {bad, " lock still high after CTRL.restart;"}; end
      run_us(25);
      if (!lock || lock_rises != 2) begin
        nbad += 1; bad = {bad, $sformatf(" after CTRL.restart: lock %0d, rises %0d;", lock, lock_rises)};
      end
      if (nbad == 0) begin
        why = $sformatf("ID, RW fields, override to the port, RUNBOUND from RUNMAX and RATIO, bad writes to 0x01 0x0F 0x0D 0x10 0x12 0x13 0x1F (no register changed, ERR.bad_write set, then cleared by writing 1), en then lock (%s), CTRL.restart drops lock and it returns", t1);
      end else begin
        why = bad;
      end
      result("regs", nbad == 0, why);

    end else if (case_name == "reset_x") begin
      // design review R33 and the specification's reset test: every output of boniq_ctrl known
      // (no X, no Z) during and after reset, while every input but refok is X during reset (refok
      // is low while rst_n is low, retime's watchdog); checked on every change and every 500 ps.
      // Reset from power-up for 2 us with ref running, then en and lock; then a reset of 1 us
      // while locked, and lock again. During each reset the outputs hold their reset values.
      real t_rel2, back_us;
      bit  vals1, vals2;
      string v1, v2;
      t_ref_ps = 4000.0;
      x_in = 1; en = 0; rst_n = 1; ref_run = 1;
      #1.0;
      rst_n = 0;
      #1.0;
      x_watch = 1;
      run_us(2.0);
      in_reset_state(vals1, v1);
      x_in = 0;
      #1000.0;
      rst_n = 1;
      #50000.0;
      en = 1;
      t_en = $realtime;
      run_us(25);
      judge_lock("reset_x", 20.0, ok, t1);
      // a reset while locked, inputs X again
      x_in = 1;
      rst_n = 0;
      run_us(1.0);
      in_reset_state(vals2, v2);
      x_in = 0;
      #1000.0;
      rst_n = 1;
      t_rel2 = $realtime;
      wait (lock == 1 || ($realtime - t_rel2) > 25.0e6);
      back_us = (lock == 1) ? ($realtime - t_rel2) / 1e6 : -1.0;
      run_us(2);
      result("reset_x", ok && vals1 && vals2 && (n_unknown == 0) && lock && (back_us > 0.0)
             && (back_us <= 20.0),
             $sformatf("unknown outputs %0d (X on every input but refok during reset) | in the reset from power-up: %s | %s | in a reset while locked: %s | lock back %.2f us after its release (limit 20), lock %0d",
                       n_unknown, v1, t1, v2, back_us, lock));

    end else if (case_name == "trim_beyond" || case_name == "trim_chop_end") begin
      // design review R33: a calibration that cannot succeed. trim_beyond: duty errors of +7.5 %
      // and -7.0 % and 11 degrees of skew, beyond the words' +-6.3 % and +-9.45 degrees.
      // trim_chop_end: 5.0 % of duty on I with a comparator offset of 12 mV (2 %), so chop 0's
      // flip lies at -70 codes (beyond -63) and chop 1's at -30: the mean of the clipped flip
      // codes would still carry 0.35 % of the offset; Q and skew in range.
      // Either: ERR.trim_duty_range (and trim_skew_range where planted) and STATUS.trim_fail set,
      // STATUS.trim_done low, lock never rises while trim is on; the loop still holds the tank on
      // target. Then CTRL.trim_en written 0: lock rises within 3 us.
      logic [15:0] st, er, tr, sk;
      real t_off, off_us, ferr;
      bit  want_skew;
      integer rises;
      want_skew = (case_name == "trim_beyond");
      if (want_skew) begin
        duty_i0 = 7.5; duty_q0 = -7.0; skew0 = 11.0;
      end else begin
        duty_i0 = 5.0; off_di = 12.0;
      end
      start(250.0);
      run_us(30);
      reg_read(5'h01, st);
      reg_read(5'h02, er);
      reg_read(5'h07, tr);
      reg_read(5'h10, sk);
      ferr = f_avg - f_target();
      rises = lock_rises;
      ok = (lock_rises == 0) && !lock && st[9] && !st[2] && er[8] && (er[9] == want_skew)
           && (absr(ferr) < 0.1e6);
      reg_write(5'h00, 16'h0002);          // trim off, re-centre on
      t_off = $realtime;
      wait (lock == 1 || ($realtime - t_off) > 3.0e6);
      off_us = (lock == 1) ? ($realtime - t_off) / 1e6 : -1.0;
      if (off_us > 0.0) t2 = $sformatf("rose %.3f us later (limit 3)", off_us);
      else t2 = "did not rise within 3 us";
      result(case_name, ok && (off_us > 0.0),
             $sformatf("planted duty I %.2f %%, Q %.2f %%, skew %.2f deg, comparator offsets %.1f, %.1f, %.1f mV | lock rises %0d, STATUS 0x%04h (trim_fail %0d, trim_done %0d), ERR 0x%04h (trim_duty_range %0d, trim_skew_range %0d, expected %0d), TRIM 0x%04h SKEW 0x%04h, mean f - target %.4f MHz | with CTRL.trim_en 0: lock %s",
                       duty_i0, duty_q0, skew0, off_di, off_dq, off_iq, rises, st, st[9], st[2],
                       er, er[8], er[9], want_skew, tr, sk, ferr / 1e6, t2));

    end else if ((case_name.len() >= 12) && (case_name.substr(0, 4) == "step_")) begin
      // design review R31: a +10 ps or -10 ps reference phase step (step_p10_K, step_m10_K: the
      // reference edge 10 ps later or earlier; a suffix after K only names another seed) in lock,
      // at a tib step of K kHz, the ends of the varpair bench's measured range (187 and 287 kHz)
      // and the frequency plan's 250 kHz: lock holds (the specification's own
      // step), no slip, no ERR.loss_of_lock; fb's error moves by the step at the first edge
      // (within 2 ps: one reference cycle's own move is at most 0.9 ps with the tfb dither's
      // -3..+4 pairs, and a missing or reversed step misses by 10 or 20 ps) and returns through
      // zero.
      real step, t_step, e0, e1, back_ns, t_back;
      logic [15:0] rb;
      string ks;
      step = (case_name.substr(5, 5) == "p") ? 10.0 : -10.0;
      ks = case_name.substr(9, 11);
      tib_khz = ks.atoreal();
      c_tib = C_TIB * tib_khz / 250.0;
      start(250.0);
      wait (lock == 1 || ($realtime - t_en) > 25.0e6);
      run_us(3);
      judge_lock(case_name, 20.0, ok, t1);
      reg_read(5'h02, rd);
      reg_write(5'h02, 16'hFFFF);          // clear ERR: only what follows counts
      reg_read(5'h12, rb);
      @(posedge ref_clk);
      e0 = e_ps;
      run_longest = 0;
      run_watch_from = $realtime;
      ref_shift_ps = step;
      t_step = $realtime;
      @(posedge ref_clk);          // the stepped edge: ref_pre has set e_ps for it
      e1 = e_ps;
      t_back = -1;
      while (($realtime - t_step) < 2.0e6) begin
        @(posedge ref_clk);
        if (t_back < 0 && e_valid && ((step > 0) ? (e_ps < 0.0) : (e_ps > 0.0))) t_back = $realtime;
      end
      run_us(3);
      back_ns = (t_back < 0) ? -1.0 : (t_back - t_step) / 1e3;
      reg_read(5'h02, rd2);
      ok2 = lock && (lock_falls == 0) && !slipped && !rd2[4] && (absr(e1 - e0 - step) < 2.0)
            && (back_ns > 0.0);
      result(case_name, ok && ok2,
             $sformatf("tib step %.0f kHz, ratio %.3f (true %.3f) | %s | step %+.0f ps: fb - ref %+.2f ps before, %+.2f ps at the first edge after (moved %+.2f, limit step +-2), back through 0 after %.1f ns, longest run %0d decisions against the bound %0d (RUNBOUND), lock %0d, lock falls %0d, slip %0d, ERR after 0x%04h (loss_of_lock %0d)",
                       tib_khz, ratio_meas, ratio_true, t1, step, e0, e1, e1 - e0, back_ns,
                       run_longest, rb, lock, lock_falls, slipped, rd2, rd2[4]));

    end else if ((case_name.len() == 12) && (case_name.substr(0, 8) == "recentre_")) begin
      // design review R5 and R32 at the ends of the measured tib step (recentre_187,
      // recentre_287): a drift ramp after lock (0.6 tib code a us, the recentre case's rate in
      // codes) forces at least three re-centres each way; lock
      // stays high with no slip and |fb - ref| under 10 ps through every re-centre (the whole
      // ramp), acq and tib reach the banks at the same clk_log edge at every re-centre, and the
      // acq unit is measured within 5 % of the bench DCO's own ratio at the codes of the
      // measurement (a ratio error e leaves e codes for the narrow gear to take up, about
      // 16 e^2 ps at 250 kHz: 4 ps at 0.5 code, 5 % of 10).
      real rerr;
      string ks;
      ks = case_name.substr(9, 11);
      tib_khz = ks.atoreal();
      c_tib = C_TIB * tib_khz / 250.0;
      start(250.0);
      wait (lock == 1 || ($realtime - t_en) > 25.0e6);
      run_us(2);
      judge_lock(case_name, 20.0, ok, t1);
      worst_after_lock = 0;
      // 0.6 tib codes a us, as the recentre case's 0.15 MHz a us at 250 kHz: 61 % of what the
      // narrow gear's integral follows (2^-8 code a decision, 0.98 codes a us); 0.15 MHz a us at
      // 187 kHz is 82 % of it, and its runs (115 decisions) then pass the run bound
      drift_rate = 0.6 * tib_khz * 1.0e3 / 1000.0;
      run_us(90);
      drift_rate = -0.6 * tib_khz * 1.0e3 / 1000.0;
      run_us(180);
      drift_rate = 0.0;
      run_us(3);
      rerr = (ratio_true > 0) ? (ratio_meas - ratio_true) / ratio_true : 1.0;
      t2 = "";
      if (rc_first_miss != "") t2 = {", the first other one ", rc_first_miss};
      result(case_name, ok && (lock_falls == 0) && lock && !slipped && (recentres_up >= 3)
             && (recentres_dn >= 3) && (worst_after_lock < 10.0) && (rc_events == recentres_up + recentres_dn)
             && (rc_same == rc_events) && (absr(rerr) <= 0.05),
             $sformatf("tib step %.0f kHz | %s | ratio %.3f against the DCO's %.3f (%+.2f %%, limit 5) | drift +-%.3f MHz/us (0.6 tib code a us): re-centres up %0d, down %0d, lock falls %0d, slip %0d, worst |fb-ref| through the ramp and its re-centres %.2f ps (limit 10), largest move of fb-ref over 4 ref edges after a re-centre %.2f ps | acq and tib at the same edge in %0d of %0d re-centres%s",
                       tib_khz, t1, ratio_meas, ratio_true, rerr * 100, 0.6 * tib_khz / 1000.0,
                       recentres_up, recentres_dn,
                       lock_falls, slipped, worst_after_lock, rc_jump_worst, rc_same, rc_events, t2));

    end else begin
      $display("RESULT %s fail unknown case", case_name);
      fails += 1;
    end
    $display("INFO case %s t_end %.2f us", case_name, $realtime / 1e6);
    $finish;
  end

endmodule
