// BONIQ mash111: third-order MASH 1-1-1 on the 16-bit fraction of the integral word, at clk_log.
//
// Three first-order accumulators in cascade, each adding the previous stage's new sum in the
// same cycle; their carries c1, c2, c3 are combined as
//   y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3,   so  Y = X / 2^16 - (1 - z^-1)^3 E3 / 2^16,
// y in -3..+4, mean = the fraction. The tfb bank takes code = 3 + y (0..7 of its 8 pairs):
// a fixed 3-pair offset plus the dither.

module mash111 #(
  localparam int unsigned FracW = 16,   // input fraction bits
  localparam int unsigned CodeW = 3     // tfb code bits: 0..7
) (
  input  logic             clk_i,       // clk_log
  input  logic             rst_ni,
  input  logic [FracW-1:0] frac_i,
  output logic [CodeW-1:0] tfb_o        // 3 + y, y in -3..+4
);

  localparam int unsigned YW      = 4;  // signed width of y and its terms
  localparam logic signed [YW-1:0] Offset = 4'sd3;   // tfb code of y = 0

  logic [FracW-1:0] acc1_d, acc1_q, acc2_d, acc2_q, acc3_d, acc3_q;
  logic             c1, c2, c3;
  logic             c2_z1_q, c3_z1_q, c3_z2_q;
  logic signed [YW-1:0] y;
  logic [CodeW-1:0] tfb_d, tfb_q;

  // Accumulators: the carry out of each 16-bit sum is that stage's output.
  assign {c1, acc1_d} = {1'b0, acc1_q} + {1'b0, frac_i};
  assign {c2, acc2_d} = {1'b0, acc2_q} + {1'b0, acc1_d};
  assign {c3, acc3_d} = {1'b0, acc3_q} + {1'b0, acc2_d};

  // Noise cancellation: y = c1 + c2 - c2[n-1] + c3 - 2 c3[n-1] + c3[n-2].
  assign y = signed'(YW'(c1)) + signed'(YW'(c2)) - signed'(YW'(c2_z1_q))
           + signed'(YW'(c3)) - (signed'(YW'(c3_z1_q)) <<< 1) + signed'(YW'(c3_z2_q));

  assign tfb_d = CodeW'(y + Offset);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc1_q  <= '0;
      acc2_q  <= '0;
      acc3_q  <= '0;
      c2_z1_q <= 1'b0;
      c3_z1_q <= 1'b0;
      c3_z2_q <= 1'b0;
      tfb_q   <= CodeW'(Offset);
    end else begin
      acc1_q  <= acc1_d;
      acc2_q  <= acc2_d;
      acc3_q  <= acc3_d;
      c2_z1_q <= c2;
      c3_z1_q <= c3;
      c3_z2_q <= c3_z1_q;
      tfb_q   <= tfb_d;
    end
  end

  assign tfb_o = tfb_q;

endmodule
