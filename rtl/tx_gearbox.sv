// Transmit 8:4 stage

// Destination half of the 8:4 handoff, on clk_nibble_tx.
// Timing: clk_nibble_tx is divided from the same source as clk_word with a fixed
// phase, so word and word_toggle are timed as ordinary synchronous paths of one
// clk_nibble_tx period. No false path and no synchroniser. The toggle, not the
// clock phase, marks the first nibble of each word, so either edge alignment works.
module tx_gearbox (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] word,
  input  logic       word_toggle,
  output logic [3:0] nibble
);

  logic       toggle_seen;
  logic [3:0] upper;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      upper       <= 4'd0;
      nibble      <= 4'd0;
    end else begin
      toggle_seen <= word_toggle;
      if (word_toggle != toggle_seen) begin
        nibble <= word[3:0];
        upper  <= word[7:4];
      end else begin
        nibble <= upper;
      end
    end
  end

endmodule
