// Accumulate-and-reset trim loop of one comparator.
`timescale 1ns/1ps
module flash_logic_cal_cell #(
  parameter int N_C = 16,
  parameter int R_W = 6
) (
  input  logic        clk,
  input  logic        rst_n,        // asynchronous, active low
  input  logic        cal_en,       // 0 holds R and T
  input  logic        count,        // this sample adds q to R
  input  logic        q_neg,        // chopper of the sample: 1 means q = -1
  output logic [15:0] trim,         // {B[7:0], A[7:0]}
  output logic        trimh
);
  logic signed [R_W-1:0] r;         // accumulator, -(N_C-1)..N_C-1 between samples
  logic signed [R_W-1:0] r_sum;
  logic [7:0] a_q, b_q;
  logic       h_q;                  // 1: T even
  logic       s_up, s_dn;           // S = +1 / S = -1 this sample

  assign r_sum = q_neg ? r - R_W'(1) : r + R_W'(1);
  assign s_up  = cal_en & count & (r_sum == R_W'(N_C));
  assign s_dn  = cal_en & count & (r_sum == -R_W'(N_C));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      r <= '0;
    end else if (cal_en && count) begin
      r <= (s_up || s_dn) ? '0 : r_sum;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_q <= 8'h0f;
      b_q <= 8'h0f;
      h_q <= 1'b1;
    end else if (s_up && b_q[0]) begin          // b_q[0] = 0 means T = +8
      if (h_q) a_q <= {a_q[6:0], 1'b1};
      else     b_q <= {1'b0, b_q[7:1]};
      h_q <= ~h_q;
    end else if (s_dn && a_q[0]) begin          // a_q[0] = 0 means T = -8
      if (h_q) b_q <= {b_q[6:0], 1'b1};
      else     a_q <= {1'b0, a_q[7:1]};
      h_q <= ~h_q;
    end
  end

  assign trim  = {b_q, a_q};
  assign trimh = h_q;
endmodule
