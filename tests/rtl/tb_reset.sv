// Reset values, no unknown outputs, synchronised release and asynchronous assertion.
`timescale 1ns/1ps
module tb_reset;
  import flash_logic_pkg::*;
  import flash_logic_seeds_pkg::*;
  `include "tb_util.svh"

  `include "tb_harness_model.svh"

  logic [31:1][5:0] r_all;
  for (genvar j = 1; j <= 31; j++) begin : g_peek
    assign r_all[j] = dut.g_cal[j].u_cal.r;
  end

  function automatic logic [31:1] q_reset(input int shift);
    // Q after 'shift' LFSR steps from the seeds: bit CHOP_LATENCY + shift
    logic [31:1] v;
    for (int j = 1; j <= 31; j++) begin
      logic [LFSR_W-1:0] s;
      s = LFSR_SEEDS[(j-1)*LFSR_W +: LFSR_W];
      for (int i = 0; i < shift; i++) s = {s[LFSR_TAP] ^ s[0], s[LFSR_W-1:1]};
      v[j] = s[CHOP_LATENCY];
    end
    return v;
  endfunction

  function automatic bit at_reset_values();
    for (int j = 1; j <= 31; j++)
      if (trim[j] !== {8'b0000_1111, 8'b0000_1111} || trimh[j] !== 1'b1 || r_all[j] !== '0) return 0;
    return (code === 5'd0) && (q === q_reset(0));
  endfunction

  function automatic bit outputs_known();
    return !$isunknown({code, q, trim, trimh});
  endfunction

  int seed = 31;

  initial begin
    bit ok_hold, ok_known, moved;
    int s, xs;
    s = 17;
    for (int j = 1; j <= 31; j++) model.set_offset(j, $dist_uniform(s, -37500, 37500));

    // 1.
    @(posedge clkl);
    #0.5;
    check(outputs_known(), "no X/Z on CODE, Q, TRIM, TRIMH after the first CLKL edge in reset");
    check(at_reset_values(), "reset values: TRIM A = B = 8'b0000_1111 (mid-code), TRIMH = 1, CODE = 0, Q = seeds, R = 0");
    ok_hold = 1;
    repeat (5) begin
      @(posedge clkl);
      #0.5;
      if (!at_reset_values()) ok_hold = 0;
    end
    check(ok_hold, "outputs hold their reset values while RST_N is low");

    // 2.
    #1 rst_n = 1'b1;
    @(posedge clkl); #0.5;
    ok_hold = (q === q_reset(0));
    @(posedge clkl); #0.5;
    ok_hold = ok_hold && (q === q_reset(0));
    @(posedge clkl); #0.5;
    check(ok_hold && q === q_reset(1), "release is synchronised: Q holds for two edges, shifts on the third");

    // 3.
    ok_known = 1;
    xs = 0;
    for (int k = 0; k < 20000; k++) begin
      @(posedge clkl);
      vin_uv = ($unsigned($random(seed)) % 840001) - 420000;
      #0.5;
      if (!outputs_known()) begin ok_known = 0; xs++; end
    end
    check(ok_known, $sformatf("no X/Z on any output over 20000 busy samples (%0d edges with X)", xs));
    moved = 0;
    for (int j = 1; j <= 31; j++) if (trim[j] !== 16'h0f0f) moved = 1;
    check(moved, "trims moved away from mid-code before the second reset");

    // 4.
    @(posedge clkl);
    #1.3 rst_n = 1'b0;
    #0.2;
    check(at_reset_values(), "asynchronous reset: reset values before the next CLKL edge");
    check(dut.u_win.seen_cur === '0 && dut.u_win.seen_prev === '0 && dut.u_win.run_q === '0,
          "asynchronous reset: window flags and overrange run cleared");
    repeat (2) @(posedge clkl);
    #1 rst_n = 1'b1;
    repeat (5000) begin
      @(posedge clkl);
      vin_uv = ($unsigned($random(seed)) % 840001) - 420000;
    end
    moved = 0;
    for (int j = 1; j <= 31; j++) if (trim[j] !== 16'h0f0f) moved = 1;
    check(moved && outputs_known(), "after the second release calibration runs again");
    finish_bench("tb_reset");
  end
endmodule
