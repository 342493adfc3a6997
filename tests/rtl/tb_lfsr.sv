// Period, seeds and neighbour correlation of the chopper sequences.
`timescale 1ns/1ps
module tb_lfsr;
  import flash_logic_pkg::*;
  import flash_logic_seeds_pkg::*;
  `include "tb_util.svh"

  localparam int NS = 4096;
  localparam real LIMIT = 0.08;

  logic clk = 1'b0, clkl, rst_n = 1'b0;
  always #2 clk = ~clk;
  assign clkl = ~clk;

  // 1. A single LFSR.
  logic q1_launch, q1_used;
  flash_logic_lfsr #(.W(LFSR_W), .TAP(LFSR_TAP), .LAT(CHOP_LATENCY),
                     .SEED(LFSR_SEEDS[0 +: LFSR_W]))
    u_one (.clk(clkl), .rst_n(rst_n), .q_launch(q1_launch), .q_used(q1_used));

  // 3./4. The whole block.
  logic [31:1] dout = '0, q;
  logic [4:0] code;
  logic [31:1][15:0] trim;
  logic [31:1] trimh;
  // The block's clock stops for the period count of the single LFSR.
  logic dut_run = 1'b1;
  wire  clkl_dut = clkl & dut_run;
  flash_logic dut (.CLKL(clkl_dut), .RST_N(rst_n), .CAL_EN(1'b0), .DOUT(dout),
                   .CODE(code), .Q(q), .TRIM(trim), .TRIMH(trimh));

  logic [31:1] qs [NS];

  function automatic logic [LFSR_W-1:0] sw_step(input logic [LFSR_W-1:0] s);
    return {s[LFSR_TAP] ^ s[0], s[LFSR_W-1:1]};
  endfunction

  function automatic real corr(input int a, input int b, input int lag);
    // mean of q_a[k] * q_b[k+lag] with q = +1/-1, over the overlap
    int acc, n;
    acc = 0; n = 0;
    for (int k = 0; k < NS; k++) begin
      if (k + lag >= 0 && k + lag < NS) begin
        acc += (qs[k][a] == qs[k + lag][b]) ? 1 : -1;
        n++;
      end
    end
    return real'(acc) / real'(n);
  endfunction

  initial begin
    longint period;
    bit distinct_seeds, follows, balanced, all_differ;
    real worst_nb, worst_pair, c;
    int worst_nb_j, worst_pair_a, worst_pair_b;
    logic [LFSR_W-1:0] sw [1:31];

    repeat (2) @(posedge clkl);
    #1 rst_n = 1'b1;

    // --- 3. and 4.: record Q after reset release (Q is the reset value until
    // the internal reset releases, then shifts every edge).
    @(posedge dut.rst_n);
    for (int j = 1; j <= 31; j++) sw[j] = LFSR_SEEDS[(j-1)*LFSR_W +: LFSR_W];
    follows = 1;
    for (int k = 0; k < NS; k++) begin
      #0.5;
      qs[k] = q;
      for (int j = 1; j <= 31; j++) begin
        if (q[j] !== sw[j][CHOP_LATENCY] || dut.q_used[j] !== sw[j][0]) follows = 0;
        sw[j] = sw_step(sw[j]);
      end
      @(posedge clkl);
    end
    check(follows, "Q[j] = bit CHOP_LATENCY and q_used[j] = bit 0 of the software LFSR from seed j, 4096 samples");

    distinct_seeds = 1;
    for (int a = 1; a <= 31; a++) begin
      if (LFSR_SEEDS[(a-1)*LFSR_W +: LFSR_W] == '0) distinct_seeds = 0;
      for (int b = a + 1; b <= 31; b++)
        if (LFSR_SEEDS[(a-1)*LFSR_W +: LFSR_W] == LFSR_SEEDS[(b-1)*LFSR_W +: LFSR_W]) distinct_seeds = 0;
    end
    check(distinct_seeds, "31 seeds distinct and non-zero");

    balanced = 1;
    for (int j = 1; j <= 31; j++) begin
      int ones;
      ones = 0;
      for (int k = 0; k < NS; k++) ones += qs[k][j];
      if ((2.0 * ones - NS) / NS > LIMIT || (2.0 * ones - NS) / NS < -LIMIT) balanced = 0;
    end
    check(balanced, "every Q[j] balanced within 0.08 over 4096 samples");

    all_differ = 1;
    for (int a = 1; a <= 31; a++)
      for (int b = a + 1; b <= 31; b++) begin
        bit same;
        same = 1;
        for (int k = 0; k < NS; k++) if (qs[k][a] != qs[k][b]) same = 0;
        if (same) all_differ = 0;
      end
    check(all_differ, "the 31 chop sequences differ pairwise");

    worst_nb = 0.0; worst_nb_j = 0;
    for (int j = 1; j <= 30; j++)
      for (int lag = -3; lag <= 3; lag++) begin
        c = corr(j, j + 1, lag);
        if (c < 0) c = -c;
        if (c > worst_nb) begin worst_nb = c; worst_nb_j = j; end
      end
    check(worst_nb < LIMIT, $sformatf("neighbour correlation at lags -3..3 below %.2f (worst %.4f at %0d/%0d)",
                                      LIMIT, worst_nb, worst_nb_j, worst_nb_j + 1));

    worst_pair = 0.0; worst_pair_a = 0; worst_pair_b = 0;
    for (int a = 1; a <= 31; a++)
      for (int b = a + 1; b <= 31; b++) begin
        c = corr(a, b, 0);
        if (c < 0) c = -c;
        if (c > worst_pair) begin worst_pair = c; worst_pair_a = a; worst_pair_b = b; end
      end
    check(worst_pair < LIMIT, $sformatf("every pair uncorrelated below %.2f (worst %.4f at %0d/%0d)",
                                        LIMIT, worst_pair, worst_pair_a, worst_pair_b));

    // --- 1.: period of one LFSR, counted from its reset state.
    dut_run = 1'b0;
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    period = 0;
    fork
      begin : count_edges
        forever begin
          @(posedge clkl);
          period++;
        end
      end
      begin
        wait (u_one.s != LFSR_SEEDS[0 +: LFSR_W]);
        wait (u_one.s == LFSR_SEEDS[0 +: LFSR_W]);
        #0.1;
      end
      begin
        #(4.0 * ((64'd1 << LFSR_W) + 16));
      end
    join_any
    disable count_edges;
    check(period == (64'd1 << LFSR_W) - 1,
          $sformatf("LFSR first returns to its seed after %0d steps = 2^%0d - 1", period, LFSR_W));
    check(period > 32768 * 100, "period far beyond 32768 samples");
    finish_bench("tb_lfsr");
  end
endmodule
