// VCO band calibration
module vco_cal #(
  parameter int PASS_COUNT = 61,
  parameter int DEAD_COUNT = 48
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fdiv,
  output logic [3:0] code,
  output logic       busy,
  output logic       done,
  output logic       err,
  output logic [6:0] count
);

  localparam int WINDOW_LAST  = 8;
  localparam int DECIDE_STEP  = 9;

  // Reference-domain reset release
  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  // Divider-domain reset release
  // The fdiv flops stay in reset until fdiv itself has run two edges, so a
  // dead divider leaves the counter cleared instead of unknown.
  logic [1:0] div_reset_sync;
  logic       div_rst_n;

  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) div_reset_sync <= 2'b00;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign div_rst_n = div_reset_sync[1];

  // Trial sequencing
  logic [3:0] step;
  logic [1:0] bit_index;
  logic [3:0] result;
  logic       window;
  logic       clear;

  // Window synchroniser into fdiv
  logic [1:0] window_sync;
  logic       counter_clear_n;
  logic [6:0] edges;

  assign counter_clear_n = div_rst_n & ~clear;

  always_ff @(posedge fdiv or negedge counter_clear_n)
    if (!counter_clear_n) window_sync <= 2'b00;
    else                  window_sync <= {window_sync[0], window};

  // Count fdiv edges in the window
  always_ff @(posedge fdiv or negedge counter_clear_n)
    if (!counter_clear_n)                   edges <= '0;
    else if (window_sync[1] && edges != '1) edges <= edges + 7'd1;

  // Decide a trial
  logic       trial_pass;
  logic       trial_dead;
  logic [3:0] weight;
  logic [3:0] next_result;

  assign trial_dead  = edges < 7'(DEAD_COUNT);
  assign trial_pass  = trial_dead || edges >= 7'(PASS_COUNT);
  assign weight      = 4'd1 << bit_index;
  assign next_result = trial_pass ? result : result + weight;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      step      <= '0;
      bit_index <= 2'd3;
      result    <= '0;
      code      <= 4'd7;
      window    <= 1'b0;
      clear     <= 1'b1;
      busy      <= 1'b1;
      done      <= 1'b0;
      err       <= 1'b0;
      count     <= '0;
    end else if (busy) begin
      step   <= (step == 4'(DECIDE_STEP)) ? '0 : step + 4'd1;
      window <= step < 4'(WINDOW_LAST);
      clear  <= (step == 4'(DECIDE_STEP));

      if (step == 4'(DECIDE_STEP)) begin
        count  <= edges;
        result <= next_result;
        if (trial_dead) err <= 1'b1;

        if (bit_index == 2'd0) begin
          code <= next_result;
          busy <= 1'b0;
          done <= 1'b1;
          if (next_result == 4'd15) err <= 1'b1;
        end else begin
          bit_index <= bit_index - 2'd1;
          code      <= next_result + (4'd1 << (bit_index - 2'd1)) - 4'd1;
        end
      end
    end

endmodule
