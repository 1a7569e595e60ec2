// Stand-in search logic with unknown outputs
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

  // Leave busy and count unknown
  // busy is never driven and count turns unknown at release, so the reset
  // test finds 9 unknown bits in each of its three scenarios.
  logic [5:0] edges;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      edges <= '0;
      code  <= '0;
      done  <= 1'b0;
      err   <= 1'b0;
      count <= '0;
    end else begin
      if (edges != 6'd42) edges <= edges + 6'd1;
      if (edges == 6'd41) done <= 1'b1;
      count <= 'x;
    end

endmodule
