// flash_logic under a DOUT driver that presents chosen codes; include inside a bench
// module after setting CAL_EN_START.
logic clk = 1'b0, clkl, rst_n = 1'b0, cal_en = CAL_EN_START;
logic [31:1] dout, q, q_neg_next, d_next = '0;
logic [4:0] code;
logic [31:1][15:0] trim;
logic [31:1] trimh;

always #2 clk = ~clk;
assign clkl = ~clk;

flash_logic dut (.CLKL(clkl), .RST_N(rst_n), .CAL_EN(cal_en), .DOUT(dout),
                 .CODE(code), .Q(q), .TRIM(trim), .TRIMH(trimh));
tb_dout_driver #(.LAT(flash_logic_pkg::CHOP_LATENCY)) drv (.clkl(clkl), .q(q), .d_next(d_next),
                                                           .dout(dout), .q_neg_next(q_neg_next));

function automatic logic [31:1] therm(input int c);
  logic [31:1] d;
  for (int j = 1; j <= 31; j++) d[j] = (j <= c);
  return d;
endfunction
