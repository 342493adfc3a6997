// Two-flop synchroniser for a quasi-static control input.
`timescale 1ns/1ps
module flash_logic_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic [1:0] sync_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], d};
  end

  assign q = sync_q[1];
endmodule
