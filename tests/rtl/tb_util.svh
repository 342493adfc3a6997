// tb_util.svh: pass/fail bookkeeping and trim decoding shared by the
// flash_logic unit benches.  `include inside a bench module.

int n_pass = 0;
int n_fail = 0;

task automatic check(input bit ok, input string what);
  if (ok) begin
    n_pass++;
    $display("  pass: %s", what);
  end else begin
    n_fail++;
    $display("  FAIL: %s", what);
  end
endtask

// Prints the bench's closing line and exits non-zero on any failure.
task automatic finish_bench(input string name);
  $display("%s: %0d passed, %0d failed", name, n_pass, n_fail);
  if (n_fail != 0) $fatal(1, "%s: %0d check(s) failed", name, n_fail);
  $finish;
endtask

// T of one comparator from its trim lines, by the specification
// (nA = floor((T+9)/2) A bits from bit 0 up, nB = 8 - floor((T+8)/2) B bits
// from bit 8 up, TRIMH = T even).  Returns 99 for a pattern that no T gives.
function automatic int trim_to_t(input logic [15:0] trim, input logic trimh);
  int t;
  t = $countones(trim[7:0]) - $countones(trim[15:8]);   // nA - nB = T for every valid T
  return (t_to_trim(t) === {trimh, trim}) ? t : 99;
endfunction

function automatic logic [16:0] t_to_trim(input int t);
  int na, nb;
  logic [7:0] a, b;
  na = (t + 9) / 2;           // t + 9 >= 1, so integer division is floor
  nb = 8 - (t + 8) / 2;       // t + 8 >= 0
  a = 8'((1 << na) - 1);
  b = 8'((1 << nb) - 1);
  return {logic'((t % 2) == 0), b, a};
endfunction
