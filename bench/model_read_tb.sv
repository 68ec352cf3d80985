// Read access of the macro model, DOUT moving both ways, as the transistor read of the model bench.
`timescale 1ps / 1fs

module model_read_tb #(
  parameter TABLE = "model/tables/tt.txt",
  parameter real VREF_V = 1.0
);

  localparam real PERIOD_PS = 5000.0;
  localparam real INPUT_DELAY_PS = 250.0;
  localparam int  CALIBRATION_EDGES = 16;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       CE = 1'b0;
  logic       WE = 1'b0;
  logic [5:0] A = '0;
  logic [3:0] DIN = '0;
  logic       SLEEP = 1'b0;
  real        VREF;
  wire  [3:0] DOUT;
  wire        READY;

  ophel_macro #(.TABLE(TABLE), .NOISY(1'b0)) dut (
    .CLK, .RST_N, .CE, .WE, .A, .DIN, .SLEEP, .DOUT, .READY, .VREF
  );

  initial VREF = VREF_V;

  always #(PERIOD_PS / 2) CLK = !CLK;

  task automatic cycle(input logic ce, input logic we, input logic [5:0] address, input logic [3:0] data);
    {CE, WE, A, DIN} = {ce, we, address, data};
    @(posedge CLK);
    #(INPUT_DELAY_PS);
  endtask

  // Each DOUT change after a read edge prints the bit, its new level and its time from the edge.
  realtime edge_ps;
  bit      timing = 1'b0;

  always @(posedge CLK) edge_ps = $realtime;

  for (genvar index = 0; index < 4; index++) begin : watch
    always @(DOUT[index])
      if (timing) $display("access bit %0d to %b after %.1f ps", index, DOUT[index], $realtime - edge_ps);
  end

  initial begin
    repeat (3) @(posedge CLK);
    #(INPUT_DELAY_PS);
    RST_N = 1'b1;
    repeat (CALIBRATION_EDGES + 1) @(posedge CLK);
    #(INPUT_DELAY_PS);
    if (READY !== 1'b1) $fatal(1, "READY is not high after %0d edges", CALIBRATION_EDGES + 1);

    // 0x0 first, so that the reads of 0x5 and then 0xA move DOUT both ways from 0
    cycle(1'b1, 1'b1, 6'd0, 4'h0);
    cycle(1'b1, 1'b1, 6'd9, 4'h5);
    cycle(1'b1, 1'b1, 6'd54, 4'hA);
    cycle(1'b1, 1'b0, 6'd0, 4'h0);
    cycle(1'b0, 1'b0, 6'd0, 4'h0);
    if (DOUT !== 4'h0) $fatal(1, "DOUT reads %b, not 0000, before the timed reads", DOUT);
    {CE, WE, A} = {2'b10, 6'd9};
    @(negedge CLK);
    timing = 1'b1;
    @(posedge CLK);
    #(INPUT_DELAY_PS);
    A = 6'd54;
    @(posedge CLK);
    #(INPUT_DELAY_PS);
    CE = 1'b0;
    @(posedge CLK);
    if (DOUT !== 4'hA) $fatal(1, "DOUT reads %b after the reads, not 1010", DOUT);
    $finish;
  end

endmodule
