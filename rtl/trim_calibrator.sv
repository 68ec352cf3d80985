// Start-up offset calibration of the four sense amplifiers by a parallel successive-approximation search.
module trim_calibrator #(
  parameter int WAKE_CYCLES = 4  // bias and ladder settling before the first trial
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  decision,  // held DOUT of each sense amplifier
  output logic [19:0] code,      // five bits a sense amplifier, amplifier 0 in bits 4:0
  output logic        cal,
  output logic        ready
);

  // CLOCK GATE
  // Latch-and-AND gate that stops every register once READY is high; the asynchronous reset
  // clears READY and so opens it again. The latch is transparent while clk is low, so the enable
  // cannot change under a high clock. The kit's integrated gate is dont-use in the stock flow.
  logic enable_latched;
  logic gated_clk;

  always_latch
    if (!clk) enable_latched = !ready;

  assign gated_clk = clk & enable_latched;

  // RESET SYNCHRONISER
  logic [1:0] rst_sync;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  logic rst_sync_n;
  assign rst_sync_n = rst_sync[1];

  // SEARCH
  // A trial code is applied at one edge, sense enable fires in the next cycle on a settled
  // ladder, and the decision held on DOUT is read at the edge after that, so a bit takes two
  // cycles. A bit is kept while the decision with it set is still 0.
  logic [2:0] wake;
  logic [2:0] bit_index;
  logic       settled;
  (* keep *) logic [3:0] sampled;

  // DOUT keeps toggling in reads after READY, so the decisions are cut off at the input to keep
  // the search logic still. keep holds the cut in synthesis, which would otherwise spread each
  // decision over half a dozen gates.
  assign sampled = decision & {4{cal}};

  always_ff @(posedge gated_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      code      <= {4{5'b10000}};
      bit_index <= 3'd4;
      wake      <= 3'(WAKE_CYCLES);
      settled   <= 1'b0;
      cal       <= 1'b1;
      ready     <= 1'b0;
    end else if (wake != 3'd0) begin
      wake <= wake - 3'd1;
    end else if (cal) begin
      settled <= !settled;
      if (settled) begin
        for (int amp = 0; amp < 4; amp++) begin
          if (sampled[amp]) code[5*amp + int'(bit_index)] <= 1'b0;
          if (bit_index != 3'd0) code[5*amp + int'(bit_index) - 1] <= 1'b1;
        end
        if (bit_index == 3'd0) begin
          cal   <= 1'b0;
          ready <= 1'b1;
        end else begin
          bit_index <= bit_index - 3'd1;
        end
      end
    end

endmodule
