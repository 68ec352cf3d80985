// Reset test of the macro model and its calibrator: every output known after reset.
`timescale 1ps / 1fs

module reset_tb #(
  parameter TABLE = "model/tables/tt.txt",
  parameter bit SLEEP_LEVEL = 1'b0
);

  localparam real PERIOD_PS = 5000.0;
  localparam real UNKNOWN_PS = 20000.0;  // every input unknown until reset
  localparam int  RESET_CYCLES = 4;
  localparam int  CHECKED_CYCLES = 40;  // through READY and beyond

  logic       CLK = 1'bx;
  logic       RST_N = 1'bx;
  logic       CE = 1'bx;
  logic       WE = 1'bx;
  logic [5:0] A = 'x;
  logic [3:0] DIN = 'x;
  logic       SLEEP = 1'bx;
  real        VREF = 1.0;
  wire  [3:0] DOUT;
  wire        READY;

  ophel_macro #(.TABLE(TABLE), .NOISY(1'b0)) dut (
    .CLK, .RST_N, .CE, .WE, .A, .DIN, .SLEEP, .DOUT, .READY, .VREF
  );

  // Each output bit, the calibrator's own outputs included, counts once however often it is unknown.
  logic [26:0] unknown = '0;
  logic [26:0] now;

  function automatic logic [26:0] outputs();
    return {READY, DOUT, dut.cal, dut.ready, dut.code};
  endfunction

  initial begin
    #(UNKNOWN_PS);
    {CLK, RST_N, CE, WE, A, DIN, SLEEP} = {1'b0, 1'b0, 1'b0, 1'b0, 6'd0, 4'd0, SLEEP_LEVEL};
    repeat (2 * RESET_CYCLES) #(PERIOD_PS / 2) CLK = !CLK;
    #(PERIOD_PS / 20) RST_N = 1'b1;
    #(PERIOD_PS / 2 - PERIOD_PS / 20);
    repeat (CHECKED_CYCLES) begin
      CLK = 1'b1;
      #(PERIOD_PS / 2);
      CLK = 1'b0;
      now = outputs();
      for (int bit_index = 0; bit_index < 27; bit_index++)
        if (now[bit_index] !== 1'b0 && now[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
      #(PERIOD_PS / 2);
    end
    if (READY !== 1'b1) $display("READY is not high %0d cycles after reset", CHECKED_CYCLES);
    $display("unknown_outputs = %0d", $countones(unknown) + (READY !== 1'b1));
    $finish;
  end

endmodule
