// Chopper sequence of one comparator.
`timescale 1ns/1ps
module flash_logic_lfsr #(
  parameter int W = 23,
  parameter int TAP = 18,
  parameter int LAT = 3,                   // CHOP_LATENCY, must be < W
  parameter logic [W-1:0] SEED = 1         // any non-zero state
) (
  input  logic clk,
  input  logic rst_n,                      // asynchronous, active low
  output logic q_launch,                   // Q: 1 means the chopper swaps (q = -1)
  output logic q_used                      // Q launched LAT edges ago
);
  logic [W-1:0] s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) s <= SEED;
    else        s <= {s[TAP] ^ s[0], s[W-1:1]};
  end

  // The register already holds the next W bits of its own sequence, so the bit
  // launched LAT edges ago is simply the one LAT places further down.
  assign q_launch = s[LAT];
  assign q_used   = s[0];
endmodule
