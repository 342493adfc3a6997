// Background calibration and encoder logic of meanzero-flash, clocked by CLKL.
`timescale 1ns/1ps
module flash_logic #(
  // Test hooks; keep the defaults in the product.
  parameter int CHOP_LAT = flash_logic_pkg::CHOP_LATENCY,
  parameter bit WINDOW_EN = 1'b1
) (
  input  logic              CLKL,
  input  logic              RST_N,
  input  logic              CAL_EN,
  input  logic [31:1]       DOUT,     // chopped-domain decisions
  output logic [4:0]        CODE,
  output logic [31:1]       Q,        // 1: chopper of comparator j swaps (q = -1)
  output logic [31:1][15:0] TRIM,     // [7:0] A bits, [15:8] B bits
  output logic [31:1]       TRIMH
);
  import flash_logic_pkg::*;
  import flash_logic_seeds_pkg::*;

  logic        rst_n;                 // synchronised reset
  logic        cal_en;                // synchronised CAL_EN
  logic [31:1] dout_q;
  logic [31:1] q_used;
  logic [31:1] d;
  logic [31:0] e, e_q;
  logic [4:0]  code;
  logic [31:1] qneg_q;
  logic        valid0, valid_q;
  logic [31:1] allow, allow_w;
  logic        hold31;

  flash_logic_reset_sync u_rst (.clk(CLKL), .rst_n_i(RST_N), .rst_n_o(rst_n));
  flash_logic_sync       u_cal_en (.clk(CLKL), .rst_n(rst_n), .d(CAL_EN), .q(cal_en));

  // Warm-up: the DOUT captured at the m-th edge after release was chopped by
  // the Q launched CHOP_LAT edges earlier; for m < CHOP_LAT that was the reset
  // value of Q, not q_used.  valid0 marks dout_q as usable (m >= CHOP_LAT).
  localparam int WARM_W = $clog2(CHOP_LAT + 1);
  logic [WARM_W-1:0] warm_cnt;
  always_ff @(posedge CLKL or negedge rst_n) begin
    if (!rst_n)                          warm_cnt <= '0;
    else if (warm_cnt != WARM_W'(CHOP_LAT)) warm_cnt <= warm_cnt + 1'b1;
  end
  assign valid0 = (warm_cnt == WARM_W'(CHOP_LAT));

  always_ff @(posedge CLKL or negedge rst_n) begin
    if (!rst_n) dout_q <= '0;
    else        dout_q <= DOUT;
  end

  for (genvar j = 1; j <= 31; j++) begin : g_chop
    flash_logic_lfsr #(
      .W(LFSR_W), .TAP(LFSR_TAP), .LAT(CHOP_LAT),
      .SEED(LFSR_SEEDS[(j-1)*LFSR_W +: LFSR_W])
    ) u_lfsr (
      .clk(CLKL), .rst_n(rst_n), .q_launch(Q[j]), .q_used(q_used[j])
    );
  end

  // Unchop: D[j] = DOUT[j] xor Qused[j].
  assign d = dout_q ^ q_used;

  flash_logic_encoder u_enc (.d(d), .e(e), .code(code));

  always_ff @(posedge CLKL or negedge rst_n) begin
    if (!rst_n) begin
      CODE    <= '0;
      e_q     <= '0;
      qneg_q  <= '0;
      valid_q <= 1'b0;
    end else begin
      CODE    <= code;
      e_q     <= e;
      qneg_q  <= q_used;
      valid_q <= valid0;
    end
  end

  flash_logic_window #(
    .FRAME_W(WIN_FRAME_W), .OVR_LIMIT(OVR_LIMIT), .OVR_W(OVR_W)
  ) u_win (
    .clk(CLKL), .rst_n(rst_n), .valid(valid_q), .e(e_q),
    .allow(allow_w), .hold31(hold31)
  );

  assign allow = WINDOW_EN ? allow_w : '1;

  for (genvar j = 1; j <= 31; j++) begin : g_cal
    logic count;
    if (j == 31) begin : g_top
      assign count = valid_q & e_q[j] & allow[j] & ~hold31;
    end else begin : g_mid
      assign count = valid_q & e_q[j] & allow[j];
    end
    flash_logic_cal_cell #(.N_C(N_C), .R_W(R_W)) u_cal (
      .clk(CLKL), .rst_n(rst_n), .cal_en(cal_en), .count(count),
      .q_neg(qneg_q[j]), .trim(TRIM[j]), .trimh(TRIMH[j])
    );
  end
endmodule
