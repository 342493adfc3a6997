// tb_slice_model: behavioural model of the 31 chopped comparators of the
// flash slice, with the timing of the flash_logic interface:
//   CLKL edge k-1 : the slice loads Q (launched by the logic at edge k-2)
//   CLK rise k    : sample x[k] is compared with that chopper state
//   CLK rise k+1  : the decision of x[k] is put on DOUT
//   CLKL edge k+1 : the logic captures it
// Comparator j (threshold vth_j = (j-16) LSB) sees the chopped input
// q*(vin - vth_j), q = -1 when Q[j] = 1, and decides
//   DOUT[j] = q*(vin - vth_j) > os_j + T_j*TRIM_STEP_UV + noise
// i.e. os_j is its offset in the chopped domain and raising T moves the
// threshold up.  T_j is decoded from TRIM/TRIMH by the specification.
// Voltages are integers in microvolts; LSB = 25 mV, TRIM_STEP = LSB/4.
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
