// Self-synchronising PRBS7 checker

// Each received bit is predicted from the seven received before it, so the checker
// locks to any phase of the sequence within seven bits. An all-zero stream satisfies
// the recurrence, so zero_run flags a run of 16 or more zeros instead.
module prbs7_checker (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       valid,
  input  logic [7:0] word,
  output logic [7:0] errors,
  output logic       zero_run
);

  logic [6:0]  history;
  logic [4:0]  trailing_zeros;
  logic [14:0] bits;
  logic [3:0]  leading;
  logic [3:0]  trailing;
  logic        seen_one;

  // Compare each bit with its prediction
  always_comb begin
    bits = {word, history};
    for (int j = 0; j < 8; j++) errors[j] = bits[j + 7] ^ bits[j] ^ bits[j + 1];
  end

  // Count zeros at both ends of the word
  always_comb begin
    leading  = 4'd0;
    seen_one = 1'b0;
    for (int j = 0; j < 8; j++) begin
      if (word[j]) seen_one = 1'b1;
      else if (!seen_one) leading = leading + 4'd1;
    end
    trailing = 4'd0;
    seen_one = 1'b0;
    for (int j = 7; j >= 0; j--) begin
      if (word[j]) seen_one = 1'b1;
      else if (!seen_one) trailing = trailing + 4'd1;
    end
  end

  assign zero_run = ({1'b0, trailing_zeros} + {2'b00, leading}) >= 6'd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history        <= 7'd0;
      trailing_zeros <= 5'd0;
    end else if (valid) begin
      history <= bits[14:8];
      if (word != 8'd0)                trailing_zeros <= {1'b0, trailing};
      else if (trailing_zeros >= 5'd8) trailing_zeros <= 5'd16;
      else                             trailing_zeros <= trailing_zeros + 5'd8;
    end
  end

endmodule
