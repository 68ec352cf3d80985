// Calibration of four amplifiers by the macro model, with decision noise, for its trim range and residual.
`timescale 1ps / 1fs

module model_trim_tb #(
  parameter TABLE = "model/tables/tt.txt",
  parameter real VREF_V = 1.0,
  parameter real OFFSET0_MV = 0.0,
  parameter real OFFSET1_MV = 0.0,
  parameter real OFFSET2_MV = 0.0,
  parameter real OFFSET3_MV = 0.0,
  parameter int  NOISE_SEED = 1
);

  localparam real PERIOD_PS = 5000.0;
  localparam int  CALIBRATION_EDGES = 16;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  real        VREF;
  wire  [3:0] DOUT;
  wire        READY;

  ophel_macro #(
    .TABLE      (TABLE),
    .OFFSET0_MV (OFFSET0_MV),
    .OFFSET1_MV (OFFSET1_MV),
    .OFFSET2_MV (OFFSET2_MV),
    .OFFSET3_MV (OFFSET3_MV),
    .NOISE_SEED (NOISE_SEED)
  ) dut (
    .CLK, .RST_N, .CE(1'b0), .WE(1'b0), .A(6'd0), .DIN(4'd0), .SLEEP(1'b0), .DOUT, .READY, .VREF
  );

  initial VREF = VREF_V;

  always #(PERIOD_PS / 2) CLK = !CLK;

  real worst;

  initial begin
    repeat (3) @(posedge CLK);
    #(PERIOD_PS / 20) RST_N = 1'b1;
    repeat (CALIBRATION_EDGES) @(posedge CLK);
    #(PERIOD_PS / 20);
    if (READY !== 1'b1) $fatal(1, "READY is not high %0d edges after reset release", CALIBRATION_EDGES);

    worst = 0.0;
    for (int amplifier = 0; amplifier < 4; amplifier++) begin
      $display("amplifier %0d untrimmed %.3f mV code %0d residual %.3f mV", amplifier, dut.untrimmed_mv[amplifier],
               dut.code_of(amplifier), dut.residual_mv(amplifier));
      if (dut.residual_mv(amplifier) > worst) worst = dut.residual_mv(amplifier);
      if (-dut.residual_mv(amplifier) > worst) worst = -dut.residual_mv(amplifier);
    end
    // the smaller of the two signed ends of an amplifier with the corner's systematic offset alone
    $display("trim_range_mv = %.4f", dut.trip_code16_mv + dut.trim_mv(0) < -(dut.trip_code16_mv + dut.trim_mv(31))
             ? dut.trip_code16_mv + dut.trim_mv(0) : -(dut.trip_code16_mv + dut.trim_mv(31)));
    $display("residual_mv = %.4f", worst);
    $finish;
  end

endmodule
