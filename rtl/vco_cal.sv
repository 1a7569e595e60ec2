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
  localparam int FIRST_TRIAL  = 7;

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
          busy <= 1'b0;
          done <= 1'b1;
          if (next_result == 4'd15) err <= 1'b1;
        end else begin
          bit_index <= bit_index - 2'd1;
        end
      end
    end

  // Trial code
  // The code leaves reset on rst_n itself, so that code 7 lands on the edge
  // that releases ref_rst_n and the VCO has a whole cycle before the first
  // window. Its input is 0 on the first edge after release, which makes a
  // recovery miss there harmless.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      code <= 4'd0;
    else if (ref_reset_sync == 2'b01)
      code <= 4'(FIRST_TRIAL);
    else if (busy && step == 4'(DECIDE_STEP))
      code <= (bit_index == 2'd0) ? next_result : next_result + (4'd1 << (bit_index - 2'd1)) - 4'd1;

endmodule
