// The encoder over all 32 thermometer codes and single bubbles, with its latency.
`timescale 1ns/1ps
module tb_encoder;
  import flash_logic_pkg::*;
  `include "tb_util.svh"

  localparam bit CAL_EN_START = 1'b0;
  `include "tb_harness_driver.svh"

  // Reference, written from the specification independently of the RTL.
  function automatic logic [4:0] ref_code(input logic [31:1] d);
    logic [4:0] g, b;
    g = '0;
    for (int j = 0; j <= 31; j++) begin
      bit below, at, above;
      below = (j - 1 <= 0) ? 1'b1 : d[j-1];   // D[-1] = D[0] = 1
      at    = (j == 0)     ? 1'b1 : d[j];
      above = (j + 1 > 31) ? 1'b0 : d[j+1];   // D[32] = 0
      if (below && at && !above) g = g | 5'(j ^ (j >> 1));
    end
    b[4] = g[4];
    for (int i = 3; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  // Patterns: 32 clean codes, then code c with bit b flipped for all c, b.
  localparam int NPAT = 32 + 32 * 31;
  logic [31:1] pat [NPAT];
  int pat_c [NPAT];          // the code the pattern came from
  int pat_kind [NPAT];       // 0 clean, 1 lone 1 above the edge, 2 lone 0 below, 3 neighbour code
  int set_at [0:4095];       // pattern index set after each edge, -1 none

  function automatic int set_after(input int e);
    return (e >= 0 && e <= 4095) ? set_at[e] : -1;
  endfunction

  initial begin
    int i, n, mism_clean, mism_ref, mism_above, worst_below, worst_near, lat_hits_m1, lat_hits_p1, checked;
    int edge_n;
    for (int e = 0; e <= 4095; e++) set_at[e] = -1;
    i = 0;
    for (int c = 0; c <= 31; c++) begin
      pat[i] = therm(c); pat_c[i] = c; pat_kind[i] = 0; i++;
    end
    for (int c = 0; c <= 31; c++) begin
      for (int b = 1; b <= 31; b++) begin
        pat[i] = therm(c);
        pat[i][b] = ~pat[i][b];
        pat_c[i] = c;
        if (b == c || b == c + 1) pat_kind[i] = 3;
        else if (b > c)           pat_kind[i] = 1;
        else                      pat_kind[i] = 2;
        i++;
      end
    end

    // Reset for a few edges, release, then wait out the warm-up.
    repeat (4) @(posedge clkl);
    #1 rst_n = 1'b1;
    repeat (10) @(posedge clkl);

    mism_clean = 0; mism_ref = 0; mism_above = 0; worst_below = 0; worst_near = 0;
    lat_hits_m1 = 0; lat_hits_p1 = 0; checked = 0;
    edge_n = 0;
    n = 0;
    // After edge e the bench sets pattern set_at[e]; the logic captures it
    // at edge e+1 and launches its CODE at edge e+1+CODE_LATENCY.
    while (n < NPAT + CODE_LATENCY + 3) begin
      @(posedge clkl);
      edge_n++;
      // Stride through the patterns so that successive ones give different
      // codes and a wrong latency cannot fit.
      d_next <= (n < NPAT) ? pat[(n * 397) % NPAT] : '0;
      set_at[edge_n] = (n < NPAT) ? (n * 397) % NPAT : -1;
      n++;
      #0.5;
      if (set_after(edge_n - 1 - CODE_LATENCY) >= 0) begin
        int k, exp_code;
        k = set_after(edge_n - 1 - CODE_LATENCY);
        exp_code = ref_code(pat[k]);
        checked++;
        if (code !== exp_code) begin
          mism_ref++;
          if (mism_ref <= 5) $display("    pattern %b: CODE %0d, expected %0d", pat[k], code, exp_code);
        end
        if (pat_kind[k] == 0 && code !== 5'(pat_c[k])) mism_clean++;
        if (pat_kind[k] == 1 && code !== 5'(pat_c[k])) mism_above++;
        if (pat_kind[k] == 2) begin
          int err;
          err = int'(code) - pat_c[k];
          if (err < 0) err = -err;
          if (err > worst_below) worst_below = err;
          if (pat[k][pat_c[k] - 1] == 1'b0 && err > worst_near) worst_near = err;
        end
        // Would the same stream match a latency one edge shorter or longer?
        if (set_after(edge_n - CODE_LATENCY) >= 0 &&
            code === ref_code(pat[set_after(edge_n - CODE_LATENCY)])) lat_hits_m1++;
        if (set_after(edge_n - 2 - CODE_LATENCY) >= 0 &&
            code === ref_code(pat[set_after(edge_n - 2 - CODE_LATENCY)])) lat_hits_p1++;
      end
    end

    check(checked == NPAT, $sformatf("all %0d patterns reached CODE (%0d)", NPAT, checked));
    check(mism_clean == 0, $sformatf("32 thermometer codes give CODE = code, %0d wrong", mism_clean));
    check(mism_ref == 0, $sformatf("every pattern matches the specification reference, %0d wrong", mism_ref));
    check(mism_above == 0, $sformatf("a lone 1 above the edge is ignored (%0d patterns wrong)", mism_above));
    $display("    info: worst |CODE - code| for a lone 0 below the edge = %0d LSB (just below the top 1: %0d LSB)",
             worst_below, worst_near);
    check(lat_hits_m1 < NPAT / 4 && lat_hits_p1 < NPAT / 4,
          $sformatf("latency %0d is the only one that fits (latency-1 fits %0d, latency+1 fits %0d of %0d)",
                    CODE_LATENCY, lat_hits_m1, lat_hits_p1, NPAT));
    finish_bench("tb_encoder");
  end
endmodule
