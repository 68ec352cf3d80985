// Read of the macro model a given number of rising edges after SLEEP falls.
`timescale 1ps / 1fs

module model_wake_tb #(
  parameter TABLE = "model/tables/tt.txt",
  parameter int READ_EDGE = 5
);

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

  initial VREF = 1.0;

  always #2500 CLK = !CLK;

  task automatic at_edge(input int count);
    repeat (count) @(posedge CLK);
    #250;
  endtask

  initial begin
    at_edge(3);
    RST_N = 1'b1;
    at_edge(17);
    {CE, WE, A, DIN} = {2'b11, 6'd7, 4'h9};
    at_edge(1);
    {CE, WE} = 2'b00;
    SLEEP = 1'b1;
    at_edge(3);
    SLEEP = 1'b0;
    at_edge(READ_EDGE - 1);
    {CE, WE, A} = {2'b10, 6'd7};
    at_edge(1);
    CE = 1'b0;
    at_edge(1);
    $display("dout = %b", DOUT);
    $finish;
  end

endmodule
