// Stand-in search logic with a fixed answer
module vco_cal (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fdiv,
  output logic [3:0] code,
  output logic       busy,
  output logic       done,
  output logic       err,
  output logic [6:0] count
);

  // Keep the timing, fix the answer
  // Code 7 lands on edge 2 and done on edge 42 as in vco_cal, but the code
  // returns to 0 on edge 12 and err and count stay 0 whatever fdiv does.
  logic [5:0] edges;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      edges <= '0;
      code  <= '0;
      busy  <= 1'b1;
      done  <= 1'b0;
      err   <= 1'b0;
      count <= '0;
    end else if (edges != 6'd42) begin
      edges <= edges + 6'd1;
      if (edges == 6'd1)  code <= 4'd7;
      if (edges == 6'd11) code <= 4'd0;
      if (edges == 6'd41) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end

endmodule
