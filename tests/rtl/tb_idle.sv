// The window rule against idle inputs, with and without it on identical slices.
`timescale 1ns/1ps
module tb_idle;
  import flash_logic_pkg::*;
  `include "tb_util.svh"

  localparam int N_CAL = 30000;
  localparam int N_IDLE = 200000;
  localparam int WIN_MEMORY = 2 * WIN_FRAME - 1;   // 511 samples
  localparam int STEP_UV = 6250;

  logic clk = 1'b0, clkl, rst_n = 1'b0;
  always #2 clk = ~clk;
  assign clkl = ~clk;
  int vin_uv = 0;

  logic [31:1] dout [2], q [2];
  logic [4:0] code [2];
  logic [31:1][15:0] trim [2];
  logic [31:1] trimh [2];

  flash_logic #(.WINDOW_EN(1'b1)) dut0 (.CLKL(clkl), .RST_N(rst_n), .CAL_EN(1'b1),
    .DOUT(dout[0]), .CODE(code[0]), .Q(q[0]), .TRIM(trim[0]), .TRIMH(trimh[0]));
  flash_logic #(.WINDOW_EN(1'b0)) dut1 (.CLKL(clkl), .RST_N(rst_n), .CAL_EN(1'b1),
    .DOUT(dout[1]), .CODE(code[1]), .Q(q[1]), .TRIM(trim[1]), .TRIMH(trimh[1]));
  tb_slice_model m0 (.clk(clk), .clkl(clkl), .vin_uv(vin_uv), .q(q[0]), .trim(trim[0]), .trimh(trimh[0]), .dout(dout[0]));
  tb_slice_model m1 (.clk(clk), .clkl(clkl), .vin_uv(vin_uv), .q(q[1]), .trim(trim[1]), .trimh(trimh[1]), .dout(dout[1]));

  logic [31:1][5:0] r0_all;
  for (genvar j = 1; j <= 31; j++) begin : g_peek
    assign r0_all[j] = dut0.g_cal[j].u_cal.r;
  end

  int os_uv [1:31];

  initial begin
    int s, seed, calibrated_bad, worst_miss;
    int t_moves_all, t_moves_late, r_moves_late, last_t_move, moves_j [1:31];
    int c15, c16, c_other, ctl_moves, ctl_t15_start, ctl_t15_far;
    logic [31:1][15:0] trim_last;
    logic [31:1] trimh_last;
    logic [31:1][5:0] r_last;
    int ctl_t15_last;
    int t_start [1:31];

    s = 4242;
    for (int j = 1; j <= 31; j++) begin
      os_uv[j] = $dist_uniform(s, -37500, 37500);
      m0.set_offset(j, os_uv[j]);
      m1.set_offset(j, os_uv[j]);
    end
    seed = 8;
    repeat (3) @(posedge clkl);
    #1 rst_n = 1'b1;

    // 1. calibrate
    repeat (N_CAL) begin
      @(posedge clkl);
      vin_uv = ($unsigned($random(seed)) % 840001) - 420000;
    end
    #0.5;
    calibrated_bad = 0; worst_miss = 0;
    for (int j = 1; j <= 31; j++) begin
      real miss;
      miss = $itor(trim_to_t(trim[0][j], trimh[0][j])) + $itor(os_uv[j]) / STEP_UV;
      if (miss < 0) miss = -miss;
      if (miss > 1.6) calibrated_bad++;
      if (miss * 100 > worst_miss) worst_miss = $rtoi(miss * 100);
    end
    check(calibrated_bad == 0, $sformatf("after %0d busy samples every T is within 1.6 steps of its target (worst %0d.%02d)",
                                          N_CAL, worst_miss / 100, worst_miss % 100));

    // 2. idle: 25 mV above threshold 15 (threshold 15 is at -25 mV)
    t_moves_all = 0; t_moves_late = 0; r_moves_late = 0; last_t_move = -1;
    for (int j = 1; j <= 31; j++) moves_j[j] = 0;
    c15 = 0; c16 = 0; c_other = 0; ctl_moves = 0;
    ctl_t15_start = trim_to_t(trim[1][15], trimh[1][15]);
    ctl_t15_last = ctl_t15_start; ctl_t15_far = 0;
    trim_last = trim[0]; trimh_last = trimh[0]; r_last = r0_all;
    for (int j = 1; j <= 31; j++) t_start[j] = trim_to_t(trim[0][j], trimh[0][j]);
    for (int k = 0; k < N_IDLE; k++) begin
      int t15;
      @(posedge clkl);
      vin_uv = -25000 + 25000;
      #0.5;
      for (int j = 1; j <= 31; j++)
        if (trim[0][j] !== trim_last[j] || trimh[0][j] !== trimh_last[j]) begin
          moves_j[j]++;
          t_moves_all++;
          last_t_move = k;
          if (k >= WIN_MEMORY + 8) t_moves_late++;
        end
      if (k >= WIN_MEMORY + 8 && r0_all !== r_last) r_moves_late++;
      trim_last = trim[0]; trimh_last = trimh[0]; r_last = r0_all;
      if (k >= 8) begin
        if (code[0] == 15) c15++; else if (code[0] == 16) c16++; else c_other++;
      end
      t15 = trim_to_t(trim[1][15], trimh[1][15]);
      if (t15 != ctl_t15_last) ctl_moves++;
      ctl_t15_last = t15;
      if (t15 - ctl_t15_start > ctl_t15_far) ctl_t15_far = t15 - ctl_t15_start;
      if (ctl_t15_start - t15 > ctl_t15_far) ctl_t15_far = ctl_t15_start - t15;
    end
    for (int j = 1; j <= 31; j++)
      if (moves_j[j] != 0)
        $display("    info: window on: T[%0d] moved %0d times, net %0d (from %0d to %0d)", j, moves_j[j],
                 trim_to_t(trim[0][j], trimh[0][j]) - t_start[j], t_start[j], trim_to_t(trim[0][j], trimh[0][j]));
    $display("    info: window on: last T move at constant sample %0d", last_t_move);

    check(c_other == 0 && c15 > N_IDLE * 2 / 5 && c16 > N_IDLE * 2 / 5,
          $sformatf("idle input: codes 15 (%0d) and 16 (%0d) alternate with comparator 16's chopping, %0d others",
                    c15, c16, c_other));
    check(t_moves_all == 0, $sformatf("window on: no T[j] moves in %0d constant samples (%0d moves)", N_IDLE, t_moves_all));
    check(t_moves_late == 0 && r_moves_late == 0,
          $sformatf("window on: no T[j] and no R[j] moves after the window memory (%0d samples): %0d T moves, %0d R moves",
                    WIN_MEMORY, t_moves_late, r_moves_late));
    check(ctl_moves >= 4 && ctl_t15_far >= 2,
          $sformatf("window off (control): T[15] walks, %0d moves, %0d steps from its start at most", ctl_moves, ctl_t15_far));
    finish_bench("tb_idle");
  end
endmodule
