// Search against a frequency table
`timescale 1ps/1fs
module search_tb;

  localparam real PERIOD_PS = 62500.0;
  localparam int  LAST_EDGE = 80;

  // vco_cal, the behavioural VCO and the reference
  `include "harness.svh"

  // Time of done
  real released_ps = 0.0;
  real done_ps = 0.0;

  always @(posedge done)
    if (released_ps > 0.0) done_ps = $realtime;

  // Reset, release and wait for done
  // rst_n rises 1 ns after a rising edge, so the time to done is the
  // longest that the release phase allows, 42 cycles less 1 ns.
  initial begin : search
    string table_file;
    rst_n = 1'b1;
    if (!$value$plusargs("table=%s", table_file)) $fatal(1, "ERROR no +table= file given");
    vco.load(table_file);
    #10000 rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    #1000 rst_n = 1'b1;
    released_ps = $realtime;
    for (int at = 1; at <= LAST_EDGE; at++) begin
      @(posedge clk_ref);
      @(negedge clk_ref);
      if (done === 1'b1) begin
        $display("SEARCH code=%0d err=%0d count=%0d busy=%0d cycles=%0d time_ps=%0.3f",
                 code, err, count, busy, int'($ceil((done_ps - released_ps) / PERIOD_PS)),
                 done_ps - released_ps);
        $finish;
      end
    end
    $display("SEARCH timeout edges=%0d", LAST_EDGE);
    $finish;
  end

endmodule
