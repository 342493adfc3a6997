// R[31] holds while code 31 has lasted more than 64 samples.
`timescale 1ns/1ps
module tb_overrange;
  import flash_logic_pkg::*;
  `include "tb_util.svh"

  localparam bit CAL_EN_START = 1'b1;
  `include "tb_harness_driver.svh"

  int r_log [0:9999];
  int n_r = 0;
  int t_changes = 0;
  bit log_en = 0;
  always @(dut.g_cal[31].u_cal.r) if (log_en) begin r_log[n_r] = int'(dut.g_cal[31].u_cal.r); n_r++; end
  always @(trim[31] or trimh[31]) if (log_en) t_changes++;

  int r_pred;
  int exp_vals [0:63];

  initial begin
    int seed, c, n_before, t_before, mism;
    seed = 77;
    repeat (3) @(posedge clkl);
    #1 rst_n = 1'b1;
    repeat (12) @(posedge clkl);

    // 1.
    for (int k = 0; k < 2000; k++) begin
      @(posedge clkl); #0.5;
      c = (k == 1999 || k < 2) ? 30 : 29 + ($unsigned($random(seed)) % 3);
      d_next = therm(c);
    end
    repeat (6) @(posedge clkl);     // let those samples through R (codes 30: no R[31] change)
    // 2.
    #0.5;
    log_en = 1;
    r_pred = int'(dut.g_cal[31].u_cal.r);
    for (int k = 0; k < 5000; k++) begin
      if (k > 0) begin @(posedge clkl); #0.5; end
      d_next = therm(31);
      if (k < OVR_LIMIT) begin
        r_pred += q_neg_next[31] ? -1 : 1;
        if (r_pred == N_C || r_pred == -N_C) r_pred = 0;
        exp_vals[k] = r_pred;
      end
    end
    repeat (6) @(posedge clkl);
    #0.5;
    mism = 0;
    for (int k = 0; k < OVR_LIMIT && k < n_r; k++) if (r_log[k] != exp_vals[k]) mism++;
    check(n_r == OVR_LIMIT && mism == 0,
          $sformatf("5000 samples of code 31: R[31] changed %0d times (expected %0d, %0d values wrong), then held",
                    n_r, OVR_LIMIT, mism));
    n_before = n_r;
    t_before = t_changes;

    // 3.
    @(posedge clkl); #0.5;
    d_next = therm(30);
    for (int k = 0; k < 10; k++) begin
      @(posedge clkl); #0.5;
      d_next = therm(31);
    end
    @(posedge clkl); #0.5;
    d_next = therm(30);
    repeat (6) @(posedge clkl);
    check(n_r - n_before == 10, $sformatf("after one sample of code 30 the next 10 samples of code 31 count (%0d)", n_r - n_before));
    $display("    info: T[31] changed %0d times during the first 64 samples of the run", t_before);
    finish_bench("tb_overrange");
  end
endmodule
