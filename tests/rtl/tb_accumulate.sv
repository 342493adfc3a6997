// Accumulate-and-reset and saturation of the trim loop.
`timescale 1ns/1ps
module tb_accumulate;
  import flash_logic_pkg::*;
  `include "tb_util.svh"

  localparam bit CAL_EN_START = 1'b1;
  `include "tb_harness_driver.svh"

  // Observed logs of the three target comparators (index 0: j=1, 1: j=10, 2: j=31).
  localparam int LOGN = 200000;
  int r_obs [3][LOGN];
  int n_r_obs [3];
  int t_obs [3][LOGN];
  int n_t_obs [3];
  int r_exp [3][LOGN];
  int n_r_exp [3];
  int t_exp [3][LOGN];
  int n_t_exp [3];
  int r_pred [3], t_pred [3];
  int sat_hits [3];                 // S events that arrived with T at the rail
  logic [16:0] trim_at [3][LOGN];   // {TRIMH, TRIM} after each observed T change

  function automatic int tgt(input int j);
    return (j == 1) ? 0 : (j == 10) ? 1 : 2;
  endfunction

  bit log_en = 1'b0;                // observe from reset release on

  initial for (int i = 0; i < 3; i++) begin
    n_r_obs[i] = 0; n_t_obs[i] = 0; n_r_exp[i] = 0; n_t_exp[i] = 0;
    r_pred[i] = 0; t_pred[i] = 0; sat_hits[i] = 0;
  end

  // Observers.
  always @(dut.g_cal[1].u_cal.r)  if (log_en) begin r_obs[0][n_r_obs[0]] = int'(dut.g_cal[1].u_cal.r);  n_r_obs[0]++; end
  always @(dut.g_cal[10].u_cal.r) if (log_en) begin r_obs[1][n_r_obs[1]] = int'(dut.g_cal[10].u_cal.r); n_r_obs[1]++; end
  always @(dut.g_cal[31].u_cal.r) if (log_en) begin r_obs[2][n_r_obs[2]] = int'(dut.g_cal[31].u_cal.r); n_r_obs[2]++; end
  always @(trim[1] or trimh[1])   if (log_en) begin #0; t_obs[0][n_t_obs[0]] = trim_to_t(trim[1], trimh[1]);   trim_at[0][n_t_obs[0]] = {trimh[1], trim[1]};   n_t_obs[0]++; end
  always @(trim[10] or trimh[10]) if (log_en) begin #0; t_obs[1][n_t_obs[1]] = trim_to_t(trim[10], trimh[10]); trim_at[1][n_t_obs[1]] = {trimh[10], trim[10]}; n_t_obs[1]++; end
  always @(trim[31] or trimh[31]) if (log_en) begin #0; t_obs[2][n_t_obs[2]] = trim_to_t(trim[31], trimh[31]); trim_at[2][n_t_obs[2]] = {trimh[31], trim[31]}; n_t_obs[2]++; end

  // Prediction for one counted sample of comparator j with chopper q.
  task automatic predict(input int j, input bit q_neg);
    int i, s;
    i = tgt(j);
    r_pred[i] += q_neg ? -1 : 1;
    s = 0;
    if (r_pred[i] == N_C)  begin s = 1;  r_pred[i] = 0; end
    if (r_pred[i] == -N_C) begin s = -1; r_pred[i] = 0; end
    r_exp[i][n_r_exp[i]] = r_pred[i]; n_r_exp[i]++;
    if (s != 0 && (t_pred[i] + s > T_MAX || t_pred[i] + s < -T_MAX)) sat_hits[i]++;
    if (s != 0 && t_pred[i] + s <= T_MAX && t_pred[i] + s >= -T_MAX) begin
      t_pred[i] += s;
      t_exp[i][n_t_exp[i]] = t_pred[i]; n_t_exp[i]++;
    end
  endtask

  int seed = 12345;
  int b_reached, c_reached, bad_trim;

  // One sample: after an edge, choose the code for the next capture.
  task automatic sample(input int c, input int target);
    d_next = therm(c);
    if (c == target) predict(target, q_neg_next[target]);
  endtask

  int n_edges = 0;
  task automatic next_edge;
    @(posedge clkl);
    #0.5;
    n_edges++;
    if (n_edges % 8 == 0)
      for (int j = 1; j <= 31; j++) if (trim_to_t(trim[j], trimh[j]) == 99) bad_trim++;
  endtask

  initial begin
    int c, phase_b_samples;
    bad_trim = 0;
    repeat (3) @(posedge clkl);
    #1 log_en = 1'b1;
    rst_n = 1'b1;
    repeat (12) next_edge();

    // Preamble: neighbours of 10 seen.
    for (int k = 0; k < 4; k++) begin next_edge(); sample((k % 2) ? 9 : 11, 10); end

    // A: random walk of R[10].
    for (int k = 0; k < 20000; k++) begin
      next_edge();
      c = 9 + ($unsigned($random(seed)) % 3);
      sample(c, 10);
    end

    // B: bias up until T[10] has been +8 for 8 more S events.
    b_reached = 0;
    for (int k = 0; k < 16 * 16 * 2 + 16 * 8 * 2 + 200; k++) begin
      next_edge();
      if (!q_neg_next[10]) c = 10; else c = (k % 2) ? 9 : 11;
      sample(c, 10);
      if (t_pred[1] == T_MAX) b_reached = 1;
    end
    // C: bias down.
    c_reached = 0;
    for (int k = 0; k < 16 * 16 * 2 + 16 * 8 * 2 + 200; k++) begin
      next_edge();
      if (q_neg_next[10]) c = 10; else c = (k % 2) ? 9 : 11;
      sample(c, 10);
      if (t_pred[1] == -T_MAX) c_reached = 1;
    end
    // A2.
    for (int k = 0; k < 10000; k++) begin
      next_edge();
      c = 9 + ($unsigned($random(seed)) % 3);
      sample(c, 10);
    end
    // D: comparator 1.
    for (int k = 0; k < 4; k++) begin next_edge(); sample((k % 2) ? 0 : 2, 1); end
    for (int k = 0; k < 15000; k++) begin
      next_edge();
      c = $unsigned($random(seed)) % 3;
      sample(c, 1);
    end
    // E: comparator 31.
    for (int k = 0; k < 2; k++) begin next_edge(); sample(30, 31); end
    for (int k = 0; k < 15000; k++) begin
      next_edge();
      c = 30 + ($unsigned($random(seed)) % 2);
      sample(c, 31);
    end
    for (int k = 0; k < 6; k++) begin next_edge(); sample(30, 31); end

    // --- Checks.
    check(t_to_trim(0) == {1'b1, 8'b0000_1111, 8'b0000_1111} &&
          t_to_trim(8) == {1'b1, 8'b0000_0000, 8'b1111_1111} &&
          t_to_trim(-1) == {1'b0, 8'b0001_1111, 8'b0000_1111},
          "bench trim formula gives the specification's examples (T = 0, +8, -1)");
    for (int i = 0; i < 3; i++) begin
      int j, mism, wraps_up, wraps_dn, one_line;
      j = (i == 0) ? 1 : (i == 1) ? 10 : 31;
      mism = (n_r_obs[i] != n_r_exp[i]);
      for (int k = 0; k < n_r_obs[i] && k < n_r_exp[i]; k++) if (r_obs[i][k] != r_exp[i][k]) mism++;
      wraps_up = 0; wraps_dn = 0;
      for (int k = 1; k < n_r_exp[i]; k++) begin
        if (r_exp[i][k] == 0 && r_exp[i][k-1] == N_C - 1)  wraps_up++;
        if (r_exp[i][k] == 0 && r_exp[i][k-1] == -N_C + 1) wraps_dn++;
      end
      check(mism == 0 && n_r_exp[i] > 1000,
            $sformatf("R[%0d] takes the predicted %0d values (observed %0d, %0d mismatches)",
                      j, n_r_exp[i], n_r_obs[i], mism));
      check(wraps_up > 0 && wraps_dn > 0,
            $sformatf("R[%0d] reached +%0d (%0d times) and -%0d (%0d times) and returned to 0",
                      j, N_C, wraps_up, N_C, wraps_dn));
      mism = (n_t_obs[i] != n_t_exp[i]);
      for (int k = 0; k < n_t_obs[i] && k < n_t_exp[i]; k++) if (t_obs[i][k] != t_exp[i][k]) mism++;
      check(mism == 0, $sformatf("T[%0d] takes the predicted %0d values (observed %0d, %0d mismatches)",
                                 j, n_t_exp[i], n_t_obs[i], mism));
      one_line = 1;
      for (int k = 1; k < n_t_obs[i]; k++) begin
        logic [16:0] x;
        x = trim_at[i][k] ^ trim_at[i][k-1];
        if ($countones(x[15:0]) != 1 || x[16] != 1'b1) one_line = 0;
      end
      check(one_line, $sformatf("each T[%0d] step changes exactly one A/B line and toggles TRIMH", j));
    end
    check(b_reached, "bias up drives T[10] to +8");
    check(c_reached, "bias down drives T[10] to -8");
    check(sat_hits[1] >= 8, $sformatf("%0d S events arrived with T[10] at a rail; T held there (T log above matches)",
                                      sat_hits[1]));
    begin
      int above, below;
      above = 0; below = 0;
      for (int k = 0; k < n_t_obs[1]; k++) begin
        if (t_obs[1][k] > T_MAX) above++;
        if (t_obs[1][k] < -T_MAX) below++;
      end
      check(above == 0 && below == 0, "T[10] never leaves -8..+8 (saturates)");
    end
    check(bad_trim == 0, $sformatf("TRIM/TRIMH of every comparator is a valid T on every 8th edge (%0d bad)", bad_trim));
    finish_bench("tb_accumulate");
  end
endmodule
