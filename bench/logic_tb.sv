// Self-checking testbench of the trim calibrator inside the macro model.
`timescale 1ps / 1fs

module logic_tb #(
  parameter TABLE = "model/tables/tt.txt"
);

  localparam real PERIOD_PS = 5000.0;
  localparam real INPUT_DELAY_PS = 250.0;  // as the transistor benches drive the pins
  localparam int  CALIBRATION_EDGES = 16;
  localparam int  POWER_CYCLES = 200;  // the flow's power window lies inside them

  // Unequal offsets of both signs at the reset code, systematic part excluded. The outer two lie
  // beyond the trim range, so their codes saturate at 0 and 31.
  localparam real OFFSET0_MV = -62.0;
  localparam real OFFSET1_MV = -9.3;
  localparam real OFFSET2_MV = 6.1;
  localparam real OFFSET3_MV = 58.0;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       CE = 1'b0;
  logic       WE = 1'b0;
  logic [5:0] A = '0;
  logic [3:0] DIN = '0;
  logic       SLEEP = 1'b1;
  real        VREF = 1.0;
  wire  [3:0] DOUT;
  wire        READY;

  ophel_macro #(
    .TABLE      (TABLE),
    .OFFSET0_MV (OFFSET0_MV),
    .OFFSET1_MV (OFFSET1_MV),
    .OFFSET2_MV (OFFSET2_MV),
    .OFFSET3_MV (OFFSET3_MV),
    .NOISY      (1'b0)
  ) dut (
    .CLK, .RST_N, .CE, .WE, .A, .DIN, .SLEEP, .DOUT, .READY, .VREF
  );

  always #(PERIOD_PS / 2) CLK = !CLK;

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
    end
  endtask

  task automatic next_cycle(input int count = 1);
    repeat (count) @(posedge CLK);
    #(INPUT_DELAY_PS);
  endtask

  // The code that a successive-approximation search must find: the highest whose trial, half a
  // step low, still decides 0, or 0 where every trial decides 1.
  function automatic int expected_code(input int amplifier);
    for (int code = 31; code >= 0; code--)
      if (dut.trip_mv(amplifier, code, 1'b1) >= 0.0) return code;
    return 0;
  endfunction

  task automatic check_codes(input string when);
    for (int amplifier = 0; amplifier < 4; amplifier++) begin
      check(dut.code_of(amplifier) == expected_code(amplifier),
            $sformatf("%s: amplifier %0d ended at code %0d, its own offset needs %0d", when, amplifier,
                      dut.code_of(amplifier), expected_code(amplifier)));
    end
    check(dut.code_of(0) == 0 && dut.code_of(3) == 31,
          $sformatf("%s: the amplifiers beyond the range ended at codes %0d and %0d, not 0 and 31", when,
                    dut.code_of(0), dut.code_of(3)));
  endtask

  // Edges from reset release up to and including the one that raises READY.
  task automatic calibrate(input string when, input int write_at = -1, input int sleep_until = CALIBRATION_EDGES - 4);
    int edges;
    edges = 0;
    RST_N = 1'b1;
    while (READY !== 1'b1 && edges < 3 * CALIBRATION_EDGES) begin
      @(posedge CLK);
      edges++;
      #(INPUT_DELAY_PS);
      if (edges == sleep_until) SLEEP = 1'b0;
      {CE, WE, A, DIN} = edges == write_at ? {2'b11, 6'd21, 4'hF} : '0;
      if (edges < CALIBRATION_EDGES) check(READY === 1'b0, $sformatf("%s: READY high after %0d edges", when, edges));
    end
    check(edges == CALIBRATION_EDGES, $sformatf("%s: READY rose at edge %0d, not %0d", when, edges, CALIBRATION_EDGES));
    check(dut.cal === 1'b0, $sformatf("%s: CAL still high with READY", when));
    check_codes(when);
  endtask

  task automatic write_word(input logic [5:0] address, input logic [3:0] data);
    {CE, WE, A, DIN} = {2'b11, address, data};
    next_cycle();
    {CE, WE} = 2'b00;
  endtask

  task automatic read_word(input logic [5:0] address, input logic [3:0] expected, input string what);
    {CE, WE, A} = {2'b10, address};
    @(posedge CLK);
    #(PERIOD_PS - 50.0);
    check(DOUT === expected, $sformatf("%s: word %0d read %b, expected %b", what, address, DOUT, expected));
    @(posedge CLK);
    #(INPUT_DELAY_PS);
    CE = 1'b0;
  endtask

  // CALIBRATOR STATE AFTER READY
  // Once READY is high no calibrator register may be clocked, and its outputs hold. A decision
  // must be known at every edge that samples it, because an unknown takes no branch in the RTL.
  logic [19:0] held_code;
  int          clocked_after_ready = 0;
  int          unknown_decisions = 0;

`ifndef GATE_LEVEL
  always @(posedge dut.calibrator.gated_clk) begin
    if (READY === 1'b1 && RST_N === 1'b1) clocked_after_ready++;
    if (dut.calibrator.cal && dut.calibrator.settled && $isunknown(DOUT)) unknown_decisions++;
  end
`endif

  bit holding = 1'b0;

  always @(negedge CLK)
    if (READY === 1'b1 && RST_N === 1'b1) begin
      if (!holding) held_code = dut.code;
      else if (dut.code !== held_code || dut.cal !== 1'b0) check(1'b0, "a calibrator output changed after READY");
      holding = 1'b1;
    end else begin
      holding = 1'b0;
    end

  // SEQUENCE
  initial begin
    // reset with SLEEP high across its release, so the bias must stay on for the search
    next_cycle(4);
    calibrate("first calibration", -1, CALIBRATION_EDGES - 4);

    // words at the address extremes and a few between, each read back
    write_word(6'd0, 4'h5);
    write_word(6'd1, 4'hA);
    write_word(6'd21, 4'h0);
    write_word(6'd42, 4'h3);
    write_word(6'd63, 4'hC);
    read_word(6'd0, 4'h5, "after calibration");
    read_word(6'd1, 4'hA, "after calibration");
    read_word(6'd21, 4'h0, "after calibration");
    read_word(6'd42, 4'h3, "after calibration");
    read_word(6'd63, 4'hC, "after calibration");

    // continuous reads with DOUT toggling, the state whose activity the power report uses
    for (int cycle = 0; cycle < POWER_CYCLES; cycle++) begin
      {CE, WE, A} = {2'b10, cycle % 2 ? 6'd0 : 6'd1};
      next_cycle();
    end
    CE = 1'b0;
    check(dut.code === held_code, "the codes moved while reading");

    // reset in the middle of a search, and a write that CAL must block
    RST_N = 1'b0;
    next_cycle(2);
    RST_N = 1'b1;
    next_cycle(9);
    RST_N = 1'b0;
    next_cycle(2);
    calibrate("calibration after a reset in the search", CALIBRATION_EDGES - 2, 1);
    read_word(6'd21, 4'h0, "write attempted before READY");
    read_word(6'd42, 4'h3, "after the second calibration");

`ifndef GATE_LEVEL
    check(clocked_after_ready == 0, $sformatf("calibrator registers clocked %0d times after READY", clocked_after_ready));
    check(unknown_decisions == 0, $sformatf("%0d decisions unknown at a sampling edge", unknown_decisions));
`endif
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(400 * PERIOD_PS);
    $display("FAIL: the sequence did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
