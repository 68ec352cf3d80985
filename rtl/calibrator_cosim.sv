// d_cosim shell of the calibrator with one input and one output vector, since vlnggen reorders ports.
module calibrator_cosim (
  input  logic [5:0]  din,   // {decision[3:0], rst_n, clk}
  output logic [21:0] dout   // {ready, cal, code[19:0]}
);

  trim_calibrator calibrator (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .decision (din[5:2]),
    .code     (dout[19:0]),
    .cal      (dout[20]),
    .ready    (dout[21])
  );

endmodule
