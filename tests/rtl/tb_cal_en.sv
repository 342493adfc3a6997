// CAL_EN low freezes every trim and accumulator.
`timescale 1ns/1ps
module tb_cal_en;
  import flash_logic_pkg::*;
  `include "tb_util.svh"

  localparam int N = 15000;

  `include "tb_harness_model.svh"

  // All accumulators of the block, and how often a sample would count.
  logic [31:1][5:0] r_all;
  logic [31:1] count_all;
  for (genvar j = 1; j <= 31; j++) begin : g_peek
    assign r_all[j] = dut.g_cal[j].u_cal.r;
    assign count_all[j] = dut.g_cal[j].count;
  end

  int seed = 99;
  int r_changes, t_changes, counts;
  logic [31:1][5:0] r_last;
  logic [31:1][15:0] trim_last;
  logic [31:1] trimh_last;
  logic [31:0] codes_seen;

  task automatic run(input int n);
    r_changes = 0; t_changes = 0; counts = 0; codes_seen = '0;
    r_last = r_all; trim_last = trim; trimh_last = trimh;
    repeat (n) begin
      @(posedge clkl);
      vin_uv = ($unsigned($random(seed)) % 840001) - 420000;
      #0.5;
      if (r_all !== r_last) r_changes++;
      if (trim !== trim_last || trimh !== trimh_last) t_changes++;
      counts += $countones(count_all);
      codes_seen[code] = 1'b1;
      r_last = r_all; trim_last = trim; trimh_last = trimh;
    end
  endtask

  initial begin
    int s;
    s = 5;
    for (int j = 1; j <= 31; j++) model.set_offset(j, $dist_uniform(s, -37500, 37500));
    repeat (3) @(posedge clkl);
    #1 rst_n = 1'b1;

    run(N);
    check(r_changes > 1000 && t_changes > 10,
          $sformatf("CAL_EN = 1: R changed on %0d samples, trims on %0d", r_changes, t_changes));

    @(posedge clkl);
    #1.3 cal_en = 1'b0;
    repeat (3) @(posedge clkl);
    run(N);
    check(r_changes == 0, $sformatf("CAL_EN = 0: no R changed in %0d samples (%0d changes)", N, r_changes));
    check(t_changes == 0, $sformatf("CAL_EN = 0: TRIM and TRIMH frozen for %0d samples (%0d changes)", N, t_changes));
    check(counts > 1000 && $countones(codes_seen) >= 30,
          $sformatf("the input stayed busy: %0d codes seen, %0d samples would have counted", $countones(codes_seen), counts));

    #1.3 cal_en = 1'b1;
    repeat (3) @(posedge clkl);
    run(2000);
    check(r_changes > 100, $sformatf("CAL_EN = 1 again: R changed on %0d of 2000 samples", r_changes));

    @(posedge clkl);
    #1.3 cal_en = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(posedge clkl);
    #1 rst_n = 1'b1;
    begin
      bit mid;
      int bad;
      bad = 0;
      for (int k = 0; k < N; k++) begin
        @(posedge clkl);
        vin_uv = ($unsigned($random(seed)) % 840001) - 420000;
        #0.5;
        mid = 1;
        for (int j = 1; j <= 31; j++)
          if (trim[j] !== 16'h0f0f || trimh[j] !== 1'b1 || r_all[j] !== '0) mid = 0;
        if (!mid) bad++;
      end
      check(bad == 0, $sformatf("reset with CAL_EN = 0: all trims mid-code and R = 0 for %0d busy samples (%0d bad)", N, bad));
    end
    finish_bench("tb_cal_en");
  end
endmodule
