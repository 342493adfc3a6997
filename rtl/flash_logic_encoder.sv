// Bubble-tolerant edge detector and Gray encoder, from unchopped decisions to a binary code.
`timescale 1ns/1ps
module flash_logic_encoder (
  input  logic [31:1] d,          // unchopped decisions, 1 = input above threshold
  output logic [31:0] e,          // edge (code) markers
  output logic [4:0]  code        // binary code, not registered
);
  // dx[i] = D[i-1]: dx[0] = D[-1], dx[1] = D[0], dx[32:2] = D[31:1], dx[33] = D[32]
  logic [33:0] dx;
  logic [4:0]  gray;

  assign dx = {1'b0, d, 2'b11};

  always_comb begin
    for (int j = 0; j < 32; j++) e[j] = dx[j] & dx[j+1] & ~dx[j+2];
  end

  always_comb begin
    gray = '0;
    for (int j = 0; j < 32; j++) begin
      if (e[j]) gray = gray | 5'(j ^ (j >> 1));
    end
  end

  // Gray to binary: code[i] = xor of gray[4:i].
  assign code = {gray[4], ^gray[4:3], ^gray[4:2], ^gray[4:1], ^gray[4:0]};
endmodule
