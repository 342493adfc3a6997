// Constants shared by the logic, its benches and the model.
`timescale 1ns/1ps
package flash_logic_pkg;
  localparam int CHOP_LATENCY = 3;     // Q launch (edge n-3) to DOUT capture (edge n)
  localparam int CODE_LATENCY = 1;     // DOUT capture (edge n) to CODE launch (edge n+1)
  localparam int CODE_READ_DELAY_PERIODS = 3; // sampling edge to CODE read instant
  localparam int N_C = 16;             // accumulate-and-reset threshold |R| = N_C
  localparam int R_W = 6;              // R register width, holds -(N_C-1)..N_C-1
  localparam int T_MAX = 8;            // T saturates within -T_MAX..+T_MAX (8 A + 8 B lines, fixed in flash_logic_cal_cell)
  localparam int WIN_FRAME = 256;      // window rule frame length in samples
  localparam int WIN_FRAME_W = 8;      // log2(WIN_FRAME)
  localparam int OVR_LIMIT = 64;       // code 31 run length after which R[31] holds
  localparam int OVR_W = 7;            // overrange run counter width, saturates at OVR_LIMIT
endpackage
