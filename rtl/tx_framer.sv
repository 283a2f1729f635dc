// Transmit word framer

// Source half of the 8:4 handoff. word and word_toggle change together on clk_word
// and are sampled by tx_gearbox on clk_nibble_tx.
//
// Every rise of the grant starts the training pattern with a quiet preamble of
// PREAMBLE_WORDS words, in which the last payload bit is repeated, so the coil carries
// no pulse while the receiving die calibrates its comparator offsets. The framer cannot
// tell a first training from a margin scan or a drift retrain, so every rise gets the
// preamble, and the receiving die waits it out before any step that needs PRBS7.
module tx_framer #(
  parameter int PREAMBLE_WORDS = 768
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       grant,
  input  logic [7:0] payload,
  output logic [7:0] word,
  output logic       word_toggle,
  output logic       clock_enable
);

  localparam logic [7:0] ALIGNMENT_WORD = 8'hf0;
  localparam int         CLOCK_HOLD     = 128;

  logic [6:0] frame;
  logic [7:0] prbs_word;
  logic [7:0] hold_count;
  logic       send_prbs;
  logic [9:0] preamble_count;
  logic       quiet;

  // Count the preamble from each rise of the grant
  assign quiet = grant && preamble_count != PREAMBLE_WORDS[9:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                     preamble_count <= 10'd0;
    else if (!grant)                                preamble_count <= 10'd0;
    else if (preamble_count != PREAMBLE_WORDS[9:0]) preamble_count <= preamble_count + 10'd1;
  end

  // Pause the sequence during the alignment word
  // The frame count runs whether or not the grant is high, so the receiver's frame
  // count from its last alignment still holds when a margin scan or retrain asks
  // for the pattern again.
  assign send_prbs = grant && !quiet && frame != 7'd0;

  prbs7_generator generator (
    .clk     (clk),
    .rst_n   (rst_n),
    .advance (send_prbs),
    .word    (prbs_word)
  );

  // Select pattern or payload
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame       <= 7'd0;
      word        <= 8'd0;
      word_toggle <= 1'b0;
    end else begin
      word_toggle <= !word_toggle;
      frame       <= frame + 7'd1;
      if (!grant)              word <= payload;
      else if (quiet)          word <= {8{word[7]}};
      else if (frame == 7'd0)  word <= ALIGNMENT_WORD;
      else                     word <= prbs_word;
    end
  end

  // Hold the forwarded clock off after reset
  // The forwarded clock bypasses this logic, so a gap of 128 words is how the
  // receiving die learns of a transmitter reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_count   <= 8'd0;
      clock_enable <= 1'b0;
    end else if (hold_count != CLOCK_HOLD[7:0]) begin
      hold_count <= hold_count + 8'd1;
    end else begin
      clock_enable <= 1'b1;
    end
  end

endmodule
