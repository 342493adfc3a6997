// Behavioural model of the 31 chopped comparators with offsets and trim.
`timescale 1ns/1ps
module tb_slice_model #(
  parameter int NOISE_UV = 0,        // rms comparator noise, 0 = none
  parameter int NOISE_SEED = 7
) (
  input  logic              clk,      // converter clock CLK
  input  logic              clkl,     // logic clock (falling CLK)
  input  int                vin_uv,   // input held for the next CLK rise
  input  logic [31:1]       q,        // Q from the logic
  input  logic [31:1][15:0] trim,
  input  logic [31:1]       trimh,
  output logic [31:1]       dout
);
  localparam int LSB_UV = 25000;
  localparam int TRIM_STEP_UV = LSB_UV / 4;

  `include "tb_util.svh"

  int os_uv [1:31];
  logic [31:1] q_slice = '0;
  logic [31:1] dec = '0;
  int noise_seed = NOISE_SEED;

  initial begin
    for (int j = 1; j <= 31; j++) os_uv[j] = 0;
    dout = '0;
  end

  task automatic set_offset(input int j, input int uv);
    os_uv[j] = uv;
  endtask

  always @(posedge clkl) q_slice <= q;

  // T of every comparator, decoded when the trims change.
  int t_of [1:31];
  always @(trim or trimh) begin
    for (int j = 1; j <= 31; j++) begin
      // Before the logic has seen a reset edge its trims are X: use mid-code.
      t_of[j] = $isunknown({trimh[j], trim[j]}) ? 0 : trim_to_t(trim[j], trimh[j]);
      if (t_of[j] == 99) $fatal(1, "tb_slice_model: invalid trim pattern on comparator %0d", j);
    end
  end

  always @(posedge clk) begin
    logic [31:1] now;
    for (int j = 1; j <= 31; j++) begin
      int core, thr, nz;
      core = vin_uv - (j - 16) * LSB_UV;
      if (q_slice[j]) core = -core;
      nz = (NOISE_UV > 0) ? $dist_normal(noise_seed, 0, NOISE_UV) : 0;
      thr = os_uv[j] + t_of[j] * TRIM_STEP_UV + nz;
      now[j] = core > thr;
    end
    dout <= dec;
    dec  <= now;
  end
endmodule
