// Receive word aligner

// Bit slip 0..7 over the last two bytes read from the FIFO. Slipping after the
// crossing keeps every control signal on clk_word.
module word_aligner (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] byte_in,
  input  logic       byte_valid,
  input  logic [2:0] slip,
  output logic [7:0] word,
  output logic       word_valid,
  output logic [7:0] alignment_match
);

  localparam logic [7:0] ALIGNMENT_WORD = 8'hf0;

  logic [7:0]  previous;
  logic [15:0] window;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)          previous <= 8'd0;
    else if (byte_valid) previous <= byte_in;
  end

  // Older byte in the low half, so bit 0 is the first received
  assign window     = {byte_in, previous};
  assign word       = window[slip +: 8];
  assign word_valid = byte_valid;

  // Flag every slip at which the alignment word sits
  always_comb begin
    for (int s = 0; s < 8; s++) alignment_match[s] = window[s +: 8] == ALIGNMENT_WORD;
  end

endmodule
