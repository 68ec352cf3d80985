// Stand-in bench for the flow's power run: calibrates against four fixed offsets, then reads.
`timescale 1ns / 1ps

module power_tb;

  localparam real PERIOD = 5.0;      // 200 MHz
  localparam real ACCESS = 1.2;      // DOUT settles this long after the edge
  localparam int  READ_CYCLES = 300;

  // First code at which each amplifier decides 1, amplifier 0 in the low bits; 0 and 32 lie
  // beyond the two ends of the range
  localparam logic [23:0] THRESHOLD = {6'd0, 6'd12, 6'd32, 6'd3};

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  decision = 4'b0000;
  logic [19:0] code;
  logic        cal;
  logic        ready;

  trim_calibrator calibrator (
    .clk      (clk),
    .rst_n    (rst_n),
    .decision (decision),
    .code     (code),
    .cal      (cal),
    .ready    (ready)
  );

  always #(PERIOD / 2) clk = !clk;

  // SENSE PATH
  // During calibration DOUT follows the trial code; after READY every cycle is a read with DOUT
  // alternating between 0x5 and 0xA.
  logic read_toggle = 1'b0;

  always @(posedge clk) begin
    #(ACCESS);
    if (cal) begin
      for (int amp = 0; amp < 4; amp++)
        decision[amp] <= (code[5*amp +: 5] >= THRESHOLD[6*amp +: 6]);
    end else if (ready) begin
      read_toggle <= !read_toggle;
      decision    <= read_toggle ? 4'h5 : 4'hA;
    end
  end

  // SEQUENCE
  int failures = 0;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    fork
      wait (ready === 1'b1);
      begin
        repeat (40) @(posedge clk);
        $display("power_tb: READY did not rise within 40 cycles");
        $fatal(1);
      end
    join_any
    disable fork;
    @(negedge clk);

    for (int amp = 0; amp < 4; amp++) begin
      int expected;
      expected = THRESHOLD[6*amp +: 6] == 0 ? 0 : THRESHOLD[6*amp +: 6] - 1;
      if (code[5*amp +: 5] !== 5'(expected)) begin
        $display("power_tb: amplifier %0d code %0d, expected %0d", amp, code[5*amp +: 5], expected);
        failures++;
      end
    end
    if (failures != 0) $fatal(1, "power_tb: %0d codes wrong", failures);

    repeat (READ_CYCLES) @(posedge clk);
    $finish;
  end

endmodule
