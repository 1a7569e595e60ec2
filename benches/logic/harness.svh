// Search logic in its bench
logic       clk_ref = 1'b0;
logic       rst_n;
logic       fdiv;
logic [3:0] code;
logic       busy;
logic       done;
logic       err;
logic [6:0] count;

vco_cal dut (.*);
vco_behaviour vco (.code(code), .fdiv(fdiv));

// 16 MHz reference
always #31250 clk_ref = ~clk_ref;
