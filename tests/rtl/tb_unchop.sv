// Unchop latency with planted offsets of known sign.
`timescale 1ns/1ps
module tb_unchop;
  import flash_logic_pkg::*;
  `include "tb_util.svh"

  localparam int NSAMP = 40000;
  localparam int LSB_UV = 25000;
  localparam int STEP_UV = LSB_UV / 4;
  localparam int NPL = 3;
  function automatic int PL_J(input int p);
    return (p == 0) ? 16 : (p == 1) ? 8 : 24;
  endfunction
  function automatic int PL_OS(input int p);      // microvolts
    return (p == 0) ? 50000 : (p == 1) ? 27500 : -22500;
  endfunction
  localparam int NV = 3;                 // variants: 0 -> LAT 3, 1 -> LAT 2, 2 -> LAT 4

  logic clk = 1'b0, clkl, rst_n = 1'b0;
  always #2 clk = ~clk;
  assign clkl = ~clk;
  int vin_uv = 0;

  logic [31:1] dout [NV], q [NV];
  logic [4:0] code [NV];
  logic [31:1][15:0] trim [NV];
  logic [31:1] trimh [NV];

  flash_logic #(.CHOP_LAT(CHOP_LATENCY)) dut0 (.CLKL(clkl), .RST_N(rst_n), .CAL_EN(1'b1),
    .DOUT(dout[0]), .CODE(code[0]), .Q(q[0]), .TRIM(trim[0]), .TRIMH(trimh[0]));
  flash_logic #(.CHOP_LAT(CHOP_LATENCY - 1)) dut1 (.CLKL(clkl), .RST_N(rst_n), .CAL_EN(1'b1),
    .DOUT(dout[1]), .CODE(code[1]), .Q(q[1]), .TRIM(trim[1]), .TRIMH(trimh[1]));
  flash_logic #(.CHOP_LAT(CHOP_LATENCY + 1)) dut2 (.CLKL(clkl), .RST_N(rst_n), .CAL_EN(1'b1),
    .DOUT(dout[2]), .CODE(code[2]), .Q(q[2]), .TRIM(trim[2]), .TRIMH(trimh[2]));
  tb_slice_model m0 (.clk(clk), .clkl(clkl), .vin_uv(vin_uv), .q(q[0]), .trim(trim[0]), .trimh(trimh[0]), .dout(dout[0]));
  tb_slice_model m1 (.clk(clk), .clkl(clkl), .vin_uv(vin_uv), .q(q[1]), .trim(trim[1]), .trimh(trimh[1]), .dout(dout[1]));
  tb_slice_model m2 (.clk(clk), .clkl(clkl), .vin_uv(vin_uv), .q(q[2]), .trim(trim[2]), .trimh(trimh[2]), .dout(dout[2]));

  function automatic int ideal(input int v);
    int c;
    c = (v >= 0) ? v / LSB_UV : -((-v + LSB_UV - 1) / LSB_UV);   // floor
    c += 16;
    return (c < 0) ? 0 : (c > 31) ? 31 : c;
  endfunction

  // CLK rise k (at 4k-2 ns) takes sample k; CLKL edge k follows it (4k ns).
  localparam int NEDGE = NSAMP + 64;
  int ideal_at [0:NEDGE];
  int k_rise = 0, m_edge = 0;
  always @(posedge clk) begin
    k_rise++;
    if (k_rise <= NEDGE) ideal_at[k_rise] = ideal(vin_uv);
  end
  always @(posedge clkl) m_edge++;

  // Statistics per variant.
  int first_move [NV][NPL];         // sign of the first T move of each planted comparator
  int t_prev [NV][NPL];
  int band_miss [NV][NPL];          // last-quarter samples outside target +- 1.6 steps
  real t_sum [NV][NPL];             // last-quarter sum of T
  int err_sum [NV], err_max [NV], err_n [NV];
  int others_max [NV];

  function automatic real target(input int p);
    return -real'(PL_OS(p)) / STEP_UV;
  endfunction

  initial begin
    int seed, m;
    seed = 2024;
    for (int v = 0; v < NV; v++) begin
      for (int p = 0; p < NPL; p++) begin
        first_move[v][p] = 0; t_prev[v][p] = 0; band_miss[v][p] = 0; t_sum[v][p] = 0.0;
      end
      err_sum[v] = 0; err_max[v] = 0; err_n[v] = 0; others_max[v] = 0;
    end
    for (int p = 0; p < NPL; p++) begin
      m0.set_offset(PL_J(p), PL_OS(p));
      m1.set_offset(PL_J(p), PL_OS(p));
      m2.set_offset(PL_J(p), PL_OS(p));
    end

    repeat (3) @(posedge clkl);
    #1 rst_n = 1'b1;
    while (m_edge < NSAMP) begin
      @(posedge clkl);
      #0;
      m = m_edge;                             // CLKL edge m follows CLK rise m
      vin_uv = ($unsigned($random(seed)) % 840001) - 420000;   // for CLK rise m+1
      #0.5;
      for (int v = 0; v < NV; v++) begin
        for (int p = 0; p < NPL; p++) begin
          int t;
          t = trim_to_t(trim[v][PL_J(p)], trimh[v][PL_J(p)]);
          if (first_move[v][p] == 0 && t != t_prev[v][p]) first_move[v][p] = (t > t_prev[v][p]) ? 1 : -1;
          t_prev[v][p] = t;
          if (m > NSAMP * 3 / 4) begin
            t_sum[v][p] = t_sum[v][p] + $itor(t);
            if (real'(t) > target(p) + 1.6 || real'(t) < target(p) - 1.6) band_miss[v][p]++;
          end
        end
        if (m > NSAMP - 4000) begin
          int e;
          e = int'(code[v]) - ideal_at[m - 1 - CODE_LATENCY];
          if (e < 0) e = -e;
          err_sum[v] += e; err_n[v]++;
          if (e > err_max[v]) err_max[v] = e;
        end
      end
    end
    for (int v = 0; v < NV; v++)
      for (int j = 1; j <= 31; j++)
        if (j != 16 && j != 8 && j != 24) begin
          int t;
          t = trim_to_t(trim[v][j], trimh[v][j]);
          if (t < 0) t = -t;
          if (t > others_max[v]) others_max[v] = t;
        end

    for (int v = 0; v < NV; v++) begin
      int lat;
      bit right_way, settled, codes_ok, others_ok;
      lat = (v == 0) ? CHOP_LATENCY : (v == 1) ? CHOP_LATENCY - 1 : CHOP_LATENCY + 1;
      right_way = 1; settled = 1;
      for (int p = 0; p < NPL; p++) begin
        real mean;
        mean = t_sum[v][p] / (NSAMP / 4);
        $display("    info: CHOP_LAT %0d comparator %0d: first move %0d, last-quarter mean T %.2f (target %.2f), %0d samples off band, final T %0d",
                 lat, PL_J(p), first_move[v][p], mean, target(p), band_miss[v][p], t_prev[v][p]);
        if (first_move[v][p] != ((PL_OS(p) > 0) ? -1 : 1)) right_way = 0;
        if (band_miss[v][p] != 0 || mean > target(p) + 0.75 || mean < target(p) - 0.75) settled = 0;
      end
      codes_ok = (err_max[v] <= 1) && (real'(err_sum[v]) / err_n[v] < 0.1);
      others_ok = (others_max[v] <= 2);
      $display("    info: CHOP_LAT %0d: CODE error over the last 4000 samples mean %.4f max %0d; other comparators max |T| %0d",
               lat, real'(err_sum[v]) / err_n[v], err_max[v], others_max[v]);
      if (v == 0) begin
        check(right_way, "CHOP_LAT 3: every planted T first moves against its offset");
        check(settled, "CHOP_LAT 3: every planted T settles at its target (last quarter within 1.6 steps, mean within 0.75)");
        check(others_ok, "CHOP_LAT 3: comparators without offset stay within +-2");
        check(codes_ok, "CHOP_LAT 3: CODE within 1 LSB of ideal, mean |error| < 0.1, last 4000 samples");
      end else begin
        check(!(right_way && settled && others_ok && codes_ok),
              $sformatf("CHOP_LAT %0d (one edge off): does not pass the same criteria", lat));
        check(!settled,
              $sformatf("CHOP_LAT %0d (one edge off): the planted T do not settle at their targets", lat));
      end
    end
    finish_bench("tb_unchop");
  end
endmodule
