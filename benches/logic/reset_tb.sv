// Reset test for unknown outputs
`timescale 1ps/1fs
module reset_tb;

  localparam int SCENARIOS  = 3;
  localparam int BITS       = 14;
  localparam int LAST_EDGE  = 80;
  localparam int HOLD_EDGES = 4;

  // Scenarios
  // 0: fdiv never toggles (VCO off). 1: fdiv runs from power-up.
  // 2: fdiv holds until 300 ns after release, then runs.
  string names [SCENARIOS] = '{"off", "running", "late"};

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       enable_late = 1'b0;
  logic       fdiv_running;
  logic [SCENARIOS-1:0] fdiv;
  logic [3:0] code  [SCENARIOS];
  logic       busy  [SCENARIOS];
  logic       done  [SCENARIOS];
  logic       err   [SCENARIOS];
  logic [6:0] count [SCENARIOS];

  // 16 MHz reference
  always #31250 clk_ref = ~clk_ref;

  // Divider outputs
  // A free-running fdiv at 2.1 GHz over 16 stands in for the VCO, since
  // the code has no bearing on unknowns.
  initial begin
    fdiv_running = 1'b0;
    #777;
    forever #3809.524 fdiv_running = ~fdiv_running;
  end

  assign fdiv[0] = 1'b0;
  assign fdiv[1] = fdiv_running;
  assign fdiv[2] = enable_late & fdiv_running;

  for (genvar index = 0; index < SCENARIOS; index++) begin : scenario
    vco_cal dut (
      .clk_ref (clk_ref),
      .rst_n   (rst_n),
      .fdiv    (fdiv[index]),
      .code    (code[index]),
      .busy    (busy[index]),
      .done    (done[index]),
      .err     (err[index]),
      .count   (count[index])
    );
  end

  // Output bits of one scenario
  function automatic logic [BITS-1:0] outputs(input int index);
    return {code[index], busy[index], done[index], err[index], count[index]};
  endfunction

  function automatic string bit_name(input int position);
    if (position >= 10) return $sformatf("code[%0d]", position - 10);
    if (position == 9)  return "busy";
    if (position == 8)  return "done";
    if (position == 7)  return "err";
    return $sformatf("count[%0d]", position);
  endfunction

  // Unknown bits, once per scenario, phase and bit
  bit seen [SCENARIOS][2][BITS];
  int unknown = 0;
  int samples = 0;
  bit released = 1'b0;
  bit sampling = 1'b0;

  task automatic sample();
    logic [BITS-1:0] value;
    int    phase;
    string phase_name;
    phase = released ? 1 : 0;
    if (released) phase_name = "release";
    else          phase_name = "reset";
    for (int index = 0; index < SCENARIOS; index++) begin
      value = outputs(index);
      for (int position = 0; position < BITS; position++)
        if ($isunknown(value[position]) && !seen[index][phase][position]) begin
          seen[index][phase][position] = 1'b1;
          unknown++;
          $display("UNKNOWN scenario=%s phase=%s bit=%s time_ns=%0.3f",
                   names[index], phase_name, bit_name(position),
                   $realtime / 1000.0);
        end
    end
    samples++;
  endtask

  // Sample every nanosecond, off the clock edges
  initial begin
    #2100;
    sampling = 1'b1;
    forever begin
      sample();
      #1000;
    end
  end

  // Reset sequence
  // rst_n starts unknown and falls at 1 ns, as a power-up reset does, since
  // a flop in simulation resets on the falling edge and not on the level.
  initial begin : power_up
    int finished;
    rst_n = 1'bx;
    #1000 rst_n = 1'b0;
    repeat (5) @(posedge clk_ref);
    #1000 rst_n = 1'b1;
    released = 1'b1;
    #300000 enable_late = 1'b1;
    for (int at = 0; at < LAST_EDGE; at++) begin
      @(negedge clk_ref);
      finished = 0;
      for (int index = 0; index < SCENARIOS; index++)
        if (done[index] === 1'b1) finished++;
      if (finished == SCENARIOS) break;
    end
    repeat (HOLD_EDGES) @(negedge clk_ref);
    for (int index = 0; index < SCENARIOS; index++)
      if (done[index] !== 1'b1)
        $display("ERROR scenario %s never reached done", names[index]);
    $display("RESET scenarios=%0d samples=%0d unknown=%0d", SCENARIOS, samples, unknown);
    $finish;
  end

endmodule
