// Drives DOUT so that the logic, unchopping with the Q it launched, sees chosen decisions.
`timescale 1ns/1ps
module tb_dout_driver #(
  parameter int LAT = 3
) (
  input  logic        clkl,
  input  logic [31:1] q,            // Q from the logic
  input  logic [31:1] d_next,       // pattern the logic shall see next capture
  output logic [31:1] dout,
  output logic [31:1] q_neg_next    // chopper of that capture
);
  // qh[i] after edge n = Q launched at edge n-i (qh[0] = Q itself).
  logic [31:1] qh [1:LAT];

  initial begin
    for (int i = 1; i <= LAT; i++) qh[i] = '0;
    dout = '0;
  end

  always @(posedge clkl) begin
    qh[1] <= q;
    for (int i = 2; i <= LAT; i++) qh[i] <= qh[i-1];
  end

  // Capture at edge n+1 needs Q(n+1-LAT): qh[LAT-1] after edge n (LAT >= 2).
  assign q_neg_next = qh[LAT-1];

  always @(posedge clkl) begin
    #1 dout = d_next ^ qh[LAT-1];
  end
endmodule
