// PRBS7 word generator

// x^7 + x^6 + 1, eight bits a word, bit 0 first. The sequence holds while advance is low.
module prbs7_generator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       advance,
  output logic [7:0] word
);

  logic [6:0]  state;
  logic [14:0] bits;

  // Extend the last seven bits by one word
  always_comb begin
    bits = {8'd0, state};
    for (int j = 0; j < 8; j++) bits[j + 7] = bits[j] ^ bits[j + 1];
  end

  assign word = bits[14:7];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       state <= 7'h7f;
    else if (advance) state <= bits[14:8];
  end

endmodule
