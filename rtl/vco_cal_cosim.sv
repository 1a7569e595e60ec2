// vco_cal co-simulation wrapper
// The d_cosim library built by vlnggen lists ports in its own order, so every
// input goes in one vector and every output in another.
module vco_cal_cosim (
  input  logic [2:0]  inputs,
  output logic [13:0] outputs
);

  logic [3:0] code;
  logic       busy;
  logic       done;
  logic       err;
  logic [6:0] count;

  vco_cal calibration (
    .clk_ref(inputs[2]),
    .rst_n  (inputs[1]),
    .fdiv   (inputs[0]),
    .code   (code),
    .busy   (busy),
    .done   (done),
    .err    (err),
    .count  (count)
  );

  assign outputs = {code, busy, done, err, count};

endmodule
