// Self-checking search bench
`timescale 1ps/1fs
module logic_tb;

  localparam real PERIOD_PS   = 62500.0;
  localparam real LIMIT_PS    = 3.0e6;
  localparam real COUNT_HZ    = 32.0e6;
  localparam int  PASS_COUNT  = 61;
  localparam int  DEAD_COUNT  = 48;
  localparam real COUNT_FULL  = 127.0;
  localparam int  FIRST_CODE  = 7;
  localparam int  FIRST_EDGE  = 2;
  localparam int  TRIAL_EDGES = 10;
  localparam int  DONE_EDGE   = 42;
  localparam int  LAST_EDGE   = 80;
  localparam int  HOLD_EDGES  = 4;

  // vco_cal, the behavioural VCO and the reference
  `include "harness.svh"

  // Case bookkeeping
  string case_name;
  int    failures = 0;
  int    cases = 0;
  string failed_checks[$];

  // Record a failed check
  // A check counts once a case, however often it fails, and its first
  // occurrence is printed.
  task automatic fail(input string check, input string message);
    foreach (failed_checks[index])
      if (failed_checks[index] == check) return;
    failed_checks.push_back(check);
    failures++;
    $display("FAIL case=%s check=%s %s", case_name, check, message);
  endtask

  // Expected counts of a code
  function automatic real expected_count(input int value);
    return real'(vco.frequency_hz[value]) / COUNT_HZ;
  endfunction

  // Allowed end states of the search
  // A trial within one count of a threshold may go either way, so every
  // combination of those choices is walked. Each path gives a final code,
  // err and the expected count of its last trial.
  bit  allowed_code [0:15];
  bit  allowed_state [0:15][0:1];
  real path_count [0:15];
  int  path_code [0:15];
  bit  path_err [0:15];

  task automatic allow_outcomes();
    int  result;
    int  trial;
    bit  error;
    bit  pass;
    bit  dead;
    bit  pick;
    real counts;
    foreach (allowed_code[value]) begin
      allowed_code[value] = 1'b0;
      allowed_state[value][0] = 1'b0;
      allowed_state[value][1] = 1'b0;
    end
    for (int choice = 0; choice < 16; choice++) begin
      result = 0;
      error  = 1'b0;
      for (int b = 3; b >= 0; b--) begin
        trial  = result + (1 << b) - 1;
        counts = expected_count(trial);
        pick   = choice[b];
        if (counts > DEAD_COUNT - 1 && counts < DEAD_COUNT + 1) begin
          dead = pick;
          pass = pick;
        end else if (counts < DEAD_COUNT) begin
          dead = 1'b1;
          pass = 1'b1;
        end else if (counts > PASS_COUNT - 1 && counts < PASS_COUNT + 1) begin
          dead = 1'b0;
          pass = pick;
        end else begin
          dead = 1'b0;
          pass = counts >= PASS_COUNT;
        end
        if (dead) error = 1'b1;
        if (!pass) result += 1 << b;
        if (b == 0) path_count[choice] = (counts > COUNT_FULL) ? COUNT_FULL : counts;
      end
      if (result == 15) error = 1'b1;
      path_code[choice] = result;
      path_err[choice]  = error;
      allowed_code[result] = 1'b1;
      allowed_state[result][error] = 1'b1;
    end
  endtask

  function automatic string allowed_text();
    string text = "";
    foreach (allowed_code[value])
      for (int error = 0; error < 2; error++)
        if (allowed_state[value][error])
          text = {text, (text == "") ? "" : ",", $sformatf("%0d/%0d", value, error)};
    return text;
  endfunction

  // Code changes after release
  // The code may change only on the first trial's edge and on decision
  // edges, and its first change is to the first trial's code.
  bit  watching = 1'b0;
  bit  first_seen;
  real released_ps;
  real done_ps;

  function automatic int edge_after_release();
    return int'($ceil(($realtime - released_ps) / PERIOD_PS));
  endfunction

  always @(code)
    if (watching) begin : code_change
      int at;
      at = edge_after_release();
      if (!first_seen) begin
        first_seen = 1'b1;
        if (at != FIRST_EDGE || code !== 4'(FIRST_CODE))
          fail("first_trial", $sformatf("code went to %0d on edge %0d", code, at));
      end else if ((at - FIRST_EDGE) % TRIAL_EDGES != 0 || at > DONE_EDGE) begin
        fail("code_edge", $sformatf("code went to %0d on edge %0d", code, at));
      end
    end

  always @(posedge done)
    if (watching) done_ps = $realtime;

  // Check the outputs under reset
  task automatic check_reset(input string when);
    if (code !== 4'd0) fail({when, "_code"}, $sformatf("code is %b under reset", code));
    if (busy !== 1'b1) fail({when, "_busy"}, $sformatf("busy is %b under reset", busy));
    if (done !== 1'b0) fail({when, "_done"}, $sformatf("done is %b under reset", done));
    if (err !== 1'b0)  fail({when, "_err"}, $sformatf("err is %b under reset", err));
  endtask

  // Hold rst_n low for a number of reference cycles
  // Called just after a falling edge, rst_n falls 10 ns later in the middle
  // of a cycle. It rises 1 ns after a rising edge, so that done lands 42
  // cycles less 1 ns later.
  task automatic hold_reset(input int cycles, input string when);
    watching = 1'b0;
    #10000 rst_n = 1'b0;
    #1000 check_reset(when);
    repeat (cycles) begin
      @(negedge clk_ref);
      check_reset(when);
    end
    @(posedge clk_ref);
    #1000 rst_n = 1'b1;
    released_ps = $realtime;
    first_seen  = 1'b0;
    done_ps     = 0.0;
    watching    = 1'b1;
  endtask

  // Watch one search from release to done
  // Returns early when pulse_edge is reached, for a reset in mid-search.
  task automatic watch_search(input int pulse_edge, output bit finished);
    int  done_edge;
    int  settled_code;
    bit  settled_err;
    int  settled_count;
    bit  matched;
    done_edge = -1;
    finished  = 1'b0;
    for (int at = 1; at <= LAST_EDGE; at++) begin
      @(posedge clk_ref);
      @(negedge clk_ref);
      if (done_edge < 0) begin
        if (done === 1'b1) begin
          done_edge     = at;
          settled_code  = code;
          settled_err   = err;
          settled_count = count;
          if ($isunknown({code, err, count}))
            fail("unknown", $sformatf("code %b err %b count %b at done", code, err, count));
          if (busy !== 1'b0) fail("busy_after", $sformatf("busy is %b with done high", busy));
          if (!first_seen) fail("first_trial", "code never changed after release");
          if (done_edge != DONE_EDGE)
            fail("done_edge", $sformatf("done rose on edge %0d, expected %0d", done_edge, DONE_EDGE));
          if (done_ps - released_ps > LIMIT_PS)
            fail("time_limit", $sformatf("search took %0.3f ns", (done_ps - released_ps) / 1000.0));

          // Judge the end state
          if (!allowed_code[settled_code]) begin
            fail("code", $sformatf("code %0d, allowed %s", settled_code, allowed_text()));
          end else if (!allowed_state[settled_code][settled_err]) begin
            fail("err", $sformatf("code %0d with err %0d, allowed %s", settled_code, settled_err, allowed_text()));
          end else begin
            matched = 1'b0;
            for (int choice = 0; choice < 16; choice++)
              if (path_code[choice] == settled_code && path_err[choice] == settled_err &&
                  real'(settled_count) >= path_count[choice] - 1.0 &&
                  real'(settled_count) <= path_count[choice] + 1.0)
                matched = 1'b1;
            if (!matched) fail("count", $sformatf("last count %0d fits no path to code %0d", settled_count, settled_code));
          end
        end else begin
          if (busy !== 1'b1) fail("busy_before", $sformatf("busy is %b on edge %0d before done", busy, at));
          if (done !== 1'b0) fail("done_before", $sformatf("done is %b on edge %0d", done, at));
        end
      end else begin
        if (done !== 1'b1 || busy !== 1'b0 || code !== 4'(settled_code) || err !== settled_err ||
            count !== 7'(settled_count))
          fail("hold", $sformatf("outputs moved after done on edge %0d", at));
      end
      if (at == pulse_edge) return;
      if (done_edge > 0 && at >= done_edge + HOLD_EDGES) begin
        finished = 1'b1;
        $display("CASE name=%s code=%0d err=%0d count=%0d time_ns=%0.3f allowed=%s",
                 case_name, settled_code, settled_err, settled_count,
                 (done_ps - released_ps) / 1000.0, allowed_text());
        return;
      end
    end
    fail("timeout", $sformatf("done never rose within %0d edges", LAST_EDGE));
    $display("CASE name=%s timeout", case_name);
    finished = 1'b1;
  endtask

  // Run one case
  task automatic run_case(input string table_file, input int pulse_edge, input int pulse_cycles);
    bit finished;
    failed_checks.delete();
    cases++;
    vco.load(table_file);
    allow_outcomes();
    hold_reset(4, "reset");
    if (pulse_edge > 0) begin
      watch_search(pulse_edge, finished);
      if (finished) fail("pulse", $sformatf("the search ended before edge %0d", pulse_edge));
      hold_reset(pulse_cycles, "pulse");
    end
    watch_search(0, finished);
  endtask

  // Read the case list
  // Each line holds a case name, its table file, the edge after release
  // on which rst_n pulses low (0 for none) and the pulse's length in cycles.
  initial begin : cases_from_file
    string list;
    string table_file;
    int    file;
    int    fields;
    int    pulse_edge;
    int    pulse_cycles;
    rst_n = 1'b1;
    if (!$value$plusargs("cases=%s", list)) $fatal(1, "ERROR no +cases= list given");
    file = $fopen(list, "r");
    if (file == 0) $fatal(1, "ERROR cannot open case list %s", list);
    forever begin
      fields = $fscanf(file, "%s %s %d %d\n", case_name, table_file, pulse_edge, pulse_cycles);
      if (fields == -1) break;
      if (fields != 4) $fatal(1, "ERROR case list %s has a garbled line after %0d cases", list, cases);
      run_case(table_file, pulse_edge, pulse_cycles);
    end
    $fclose(file);
    if (cases == 0) $fatal(1, "ERROR case list %s holds no case", list);
    $display("LOGIC cases=%0d failures=%0d", cases, failures);
    $finish;
  end

endmodule
