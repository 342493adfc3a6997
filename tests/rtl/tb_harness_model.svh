// flash_logic on behavioural slices with offsets, driven by vin_uv; include inside a
// bench module.
logic clk = 1'b0, clkl, rst_n = 1'b0, cal_en = 1'b1;
always #2 clk = ~clk;
assign clkl = ~clk;
int vin_uv = 0;
logic [31:1] dout, q;
logic [4:0] code;
logic [31:1][15:0] trim;
logic [31:1] trimh;

flash_logic dut (.CLKL(clkl), .RST_N(rst_n), .CAL_EN(cal_en), .DOUT(dout),
                 .CODE(code), .Q(q), .TRIM(trim), .TRIMH(trimh));
tb_slice_model model (.clk(clk), .clkl(clkl), .vin_uv(vin_uv), .q(q), .trim(trim),
                      .trimh(trimh), .dout(dout));
