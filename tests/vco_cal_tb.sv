// vco_cal testbench
`timescale 1ps/1ps
module vco_cal_tb;

  // Scenario from the command line
  // dead: fdiv never toggles; slow: fdiv at 1.40 GHz / 16 for every code;
  // normal: fvco = base + code * step, from +base_mhz and +step_mhz.
  string scenario;
  int    base_mhz;
  int    step_mhz;

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b0;
  logic       fdiv    = 1'b0;
  logic [3:0] code;
  logic       busy, done, err;
  logic [6:0] count;

  vco_cal dut (.*);

  // 16 MHz reference
  always #31250 clk_ref = ~clk_ref;

  // Divided VCO
  function automatic real fvco_mhz();
    if (scenario == "slow" || $isunknown(code)) return 1400.0;
    return base_mhz + code * step_mhz;
  endfunction

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "normal";
    if (!$value$plusargs("base_mhz=%d", base_mhz)) base_mhz = 1900;
    if (!$value$plusargs("step_mhz=%d", step_mhz)) step_mhz = 50;
  end

  initial begin
    #1000;
    forever begin
      if (scenario == "dead") #1000;
      else begin
        #(0.5e6 * 16.0 / fvco_mhz());
        fdiv = ~fdiv;
      end
    end
  end

  // Reset and report
  // Times are printed in ps from reset release.
  time released = 0;
  initial begin
    #200000;
    if (busy !== 1'b1) $display("FAIL busy is %b during reset", busy);
    else $display("busy is high during reset");
    if (code !== 4'd0) $display("FAIL code is %b during reset", code);
    else $display("code is 0 during reset");
    #5000 rst_n = 1'b1;
    released = $time;
    wait (done === 1'b1);
    $display("RESULT scenario=%s code=%0d err=%0d count=%0d busy=%0d time_ps=%0d",
             scenario, code, err, count, busy, $time - released);
    #100000;
    $finish;
  end

  // Log every change of code after release
  always @(code)
    if (released != 0) $display("CODE time_ps=%0d code=%0d", $time - released, code);

  // Check that busy holds until done
  always @(posedge clk_ref)
    if ($time > 100000 && busy !== 1'b1 && done !== 1'b1)
      $display("FAIL busy is %b before done at %0t", busy, $time);

  // Bound the run
  initial begin
    #10000000;
    $display("FAIL timeout, done never rose");
    $finish;
  end

endmodule
