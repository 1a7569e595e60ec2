// Behavioural VCO and divider
`timescale 1ps/1fs
module vco_behaviour #(
  parameter real START_PS = 1234.5
) (
  input  logic [3:0] code,
  output logic       fdiv
);

  // Frequency of each code at vtune 0.2 V, in Hz
  // A code of 0 Hz is a dead VCO, whose divider output holds.
  logic [63:0] frequency_hz [0:15];
  logic        loaded = 1'b0;
  event        reloaded;

  // Load a table
  // The table is cleared first, so that a short file leaves unknown entries
  // and fails here rather than reusing the previous table.
  task automatic load(input string path);
    foreach (frequency_hz[index]) frequency_hz[index] = 'x;
    $readmemh(path, frequency_hz);
    foreach (frequency_hz[index])
      if ($isunknown(frequency_hz[index]))
        $fatal(1, "ERROR table %s has no frequency for code %0d", path, index);
    loaded = 1'b1;
    -> reloaded;
  endtask

  // Half period of fdiv at a code, in ps
  function automatic real half_period_ps(input logic [3:0] value);
    if (!loaded || $isunknown(value) || frequency_hz[value] == 0) return 0.0;
    return 8.0e12 / real'(frequency_hz[value]);
  endfunction

  // Divided output
  // The phase carries across a code change and the new frequency applies
  // at once, so the trial sees no settling beyond the logic's own cycle.
  // The delay is rounded to the femtosecond, so the branch that ended, not
  // the time, tells whether the half period is over.
  real half;
  real share;
  real left;
  real started;
  bit  expired;

  initial begin
    fdiv  = 1'b0;
    share = 0.0;
    #(START_PS);
    forever begin
      half = half_period_ps(code);
      if (half == 0.0) @(code or reloaded);
      else begin
        left    = (share < 1.0) ? (1.0 - share) * half : 0.0;
        started = $realtime;
        expired = 1'b0;
        fork
          begin
            #(left);
            expired = 1'b1;
          end
          @(code or reloaded);
        join_any
        disable fork;
        if (expired) begin
          fdiv  = ~fdiv;
          share = 0.0;
        end else begin
          share = share + ($realtime - started) / half;
        end
      end
    end
  end

endmodule
