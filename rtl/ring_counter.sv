// Ring edge counter

// Source half of the ring crossing, clocked by the strobe_ring output. Only the
// Gray register crosses, into a two-flop synchroniser on clk_word.
// Constraints: set_max_delay -datapath_only from count_gray to the clk_word
// synchroniser of one ring period, so the bits stay within one code of each other.
// The asynchronous reset input is a false path.
module ring_counter (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] count_gray
);

  logic [15:0] count;
  logic [15:0] count_next;

  assign count_next = count + 16'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= 16'd0;
      count_gray <= 16'd0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end
  end

endmodule
