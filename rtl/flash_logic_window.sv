// Which accumulators may count this sample: the idle-input window and the overrange hold.
`timescale 1ns/1ps
module flash_logic_window #(
  parameter int FRAME_W = 8,              // frame length 2^FRAME_W samples
  parameter int OVR_LIMIT = 64,
  parameter int OVR_W = 7
) (
  input  logic        clk,
  input  logic        rst_n,              // asynchronous, active low
  input  logic        valid,              // e is a real sample (not warm-up)
  input  logic [31:0] e,                  // registered edge markers of this sample
  output logic [31:1] allow,
  output logic        hold31
);
  logic [FRAME_W-1:0] frame_q;
  logic [31:0]        seen_cur, seen_prev, seen;
  logic [OVR_W-1:0]   run_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame_q   <= '0;
      seen_cur  <= '0;
      seen_prev <= '0;
    end else if (valid) begin
      frame_q <= frame_q + 1'b1;
      if (&frame_q) begin
        seen_prev <= seen_cur | e;
        seen_cur  <= '0;
      end else begin
        seen_cur  <= seen_cur | e;
      end
    end
  end

  // A code counts as seen for 256 to 511 samples after it last occurred: until the
  // end of the frame after the one it occurred in. R[j] may count only while codes
  // j-1 and j+1 have both been seen (code 30 alone for j = 31), so an idle input
  // between two thresholds stops the counting instead of walking the trims.
  assign seen = seen_cur | seen_prev;

  assign allow = {seen[30], seen[31:2] & seen[29:0]};  // allow[j] = seen[j+1] & seen[j-1]

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_q <= '0;
    end else if (valid) begin
      if (!e[31])                        run_q <= '0;
      else if (run_q != OVR_W'(OVR_LIMIT)) run_q <= run_q + 1'b1;
    end
  end

  assign hold31 = (run_q == OVR_W'(OVR_LIMIT));
endmodule
