// BONIQ boniq_cosim: the loop logic (pi_filter, mash111) for ngspice's XSPICE d_cosim
// (Icarus: simulation="ivlng", sim_args = the compiled .vvp).
// Not product logic: it stands in for boniq_ctrl's sequencer with a gear counter only.
//
//  in_i     [8] clk_log, [7] rst_ni, [6] bb1 (earlier), [5] bb0 (later),
//           [4] cnt_mode (1: count pull-in, 0: bang-bang), [3:0] div8 Johnson state s[3:0]
//  tib_hi_o [31:0] = t[63:32]  }  tib thermometer, t[k] = (k < tib code)
//  tib_lo_o [31:0] = t[31:0]   }
//  tfb_o    [7:0]  = f[7:0]       tfb thermometer, f[k] = (k < tfb code)
// The output is split in three ports because ngspice's Icarus shim (ivlng) keeps one 32-bit
// word a port: a wider port hangs ngspice (33 bits) or maps wrong bits (64 bits). Ports are
// read in declaration order and each MSB first, so the instance line is the same as for one
// 72-bit vector {t[63:0], f[7:0]}: [clk_log rst_n bb1 bb0 cnt_mode s3 s2 s1 s0]
// [t63 ... t0 f7 ... f0].
//
// The integral loads TIB_PRESET + FRAC_PRESET / 2^16 on reset. After reset, or after count
// pull-in, the filter runs GEAR_CYCLES bang-bang clk_log cycles in the wide gear and then the
// narrow gear; GEAR_CYCLES = 0 keeps the wide gear.

`timescale 1ps / 1ps

module boniq_cosim #(
  parameter int unsigned TIB_PRESET      = 32,
  parameter int unsigned FRAC_PRESET     = 32768,
  parameter int unsigned KP_WIDE_Q3      = 32,     // 4 tib steps
  parameter int unsigned KI_WIDE_SHIFT   = 4,      // 2^-4 tib steps a decision
  parameter int unsigned KP_NARROW_Q3    = 8,      // 1 tib step
  parameter int unsigned KI_NARROW_SHIFT = 8,      // 2^-8 tib steps a decision
  parameter int unsigned KP_CNT_Q3       = 128,    // 16 tib steps a count
  parameter int unsigned KI_CNT_SHIFT    = 1,      // 2^-1 tib steps a count a clk_log
  parameter int unsigned GEAR_CYCLES     = 0       // wide-gear bang-bang clk_log cycles; 0: wide only
) (
  input  logic [8:0]  in_i,
  output logic [31:0] tib_hi_o,
  output logic [31:0] tib_lo_o,
  output logic [7:0]  tfb_o
);

  localparam int unsigned TibN   = 64;   // tib pairs
  localparam int unsigned TfbN   = 8;    // tfb pairs
  localparam int unsigned TibW   = 7;    // tib code 0..64
  localparam int unsigned TfbW   = 3;    // tfb code 0..7
  localparam int unsigned FracW  = 16;
  localparam int unsigned GearW  = 16;   // GEAR_CYCLES < 65536

  logic             clk_log, rst_n, cnt_mode;
  logic [1:0]       bb;
  logic [3:0]       cnt_state;
  logic [TibW-1:0]  tib;
  logic [FracW-1:0] frac;
  logic [TfbW-1:0]  tfb;
  logic             narrow;
  logic [GearW-1:0] gear_cnt_d, gear_cnt_q;

  assign clk_log   = in_i[8];
  assign rst_n     = in_i[7];
  assign bb        = in_i[6:5];
  assign cnt_mode  = in_i[4];
  assign cnt_state = in_i[3:0];

  // Gear: wide for GEAR_CYCLES bang-bang cycles, then narrow; count pull-in restarts it.
  assign narrow = (GEAR_CYCLES != 0) && (gear_cnt_q == GearW'(GEAR_CYCLES));

  always_comb begin
    if (cnt_mode) begin
      gear_cnt_d = '0;
    end else if (narrow) begin
      gear_cnt_d = gear_cnt_q;
    end else begin
      gear_cnt_d = gear_cnt_q + 1'b1;
    end
  end

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      gear_cnt_q <= '0;
    end else begin
      gear_cnt_q <= gear_cnt_d;
    end
  end

  pi_filter #(
    .TIB_PRESET      (TIB_PRESET),
    .FRAC_PRESET     (FRAC_PRESET),
    .KP_WIDE_Q3      (KP_WIDE_Q3),
    .KI_WIDE_SHIFT   (KI_WIDE_SHIFT),
    .KP_NARROW_Q3    (KP_NARROW_Q3),
    .KI_NARROW_SHIFT (KI_NARROW_SHIFT),
    .KP_CNT_Q3       (KP_CNT_Q3),
    .KI_CNT_SHIFT    (KI_CNT_SHIFT)
  ) u_pi_filter (
    .clk_i       (clk_log),
    .rst_ni      (rst_n),
    .cnt_mode_i  (cnt_mode),
    .narrow_i    (narrow),
    .slew_i      (1'b0),          // no release here: the runs start in bang-bang from the preset
    .bb_i        (bb),
    .cnt_state_i (cnt_state),
    .hold_i      (1'b0),          // no sequencer here: never held
    .load_i      (1'b0),          // nor loaded
    .load_word_i ('0),
    .tib_o       (tib),
    .frac_o      (frac),
    .integ_o     (),              // read by boniq_ctrl only
    .cnt_step_o  (),
    .cnt_err_o   ()
  );

  mash111 u_mash111 (
    .clk_i  (clk_log),
    .rst_ni (rst_n),
    .frac_i (frac),
    .tfb_o  (tfb)
  );

  // Thermometer codes for the banks.
  logic [TibN-1:0] tib_therm;

  always_comb begin
    for (int unsigned k = 0; k < TibN; k++) begin
      tib_therm[k] = (k < 32'(tib));
    end
    for (int unsigned k = 0; k < TfbN; k++) begin
      tfb_o[k] = (k < 32'(tfb));
    end
  end

  assign tib_hi_o = tib_therm[TibN-1:TibN/2];
  assign tib_lo_o = tib_therm[TibN/2-1:0];

endmodule
