// Receive 4:8 stage and FIFO write side

// Source half of the receive crossing, on clk_nibble_rx with its own reset from
// nibble_rx_reset in lane_logic. Nibbles are paired into bytes (first nibble in
// bits 3:0) and written into an eight-entry FIFO with Gray pointers. rx_fifo_read
// is the destination half on clk_word.
// Constraints:
//   set_max_delay -ignore_clock_latency $nibble_period -from [get_clocks clk_nibble_rx] \
//     -to [get_cells *fifo_read.write_pointer_synchronizer.first*]
//   set_max_delay -ignore_clock_latency $nibble_period -from [get_clocks clk_word] \
//     -to [get_cells *receive_gearbox.read_pointer_synchronizer.first*]
//   set_max_delay -ignore_clock_latency [expr {2 * $word_period}] \
//     -from [get_cells *receive_gearbox.storage*] -to [get_clocks clk_word]
//   set_false_path -hold -from [get_clocks clk_nibble_rx] -to [get_clocks clk_word]
//   set_false_path -hold -from [get_clocks clk_word] -to [get_clocks clk_nibble_rx]
//   set_false_path -from [get_cells *word_reset.stages*] -to [get_clocks clk_nibble_rx]
// The pointers get one period of the faster clock (clk_nibble_rx), so their bits stay within
// one code of each other at the capture flops. The storage gets two clk_word periods,
// because an entry is written two destination cycles before its pointer can arrive
// and never changes while it is read. nibble_rx_reset asserts from word_rst_n at any
// time and releases on clk_nibble_rx, so that path is false. Never put the two clocks
// in set_clock_groups -asynchronous, because it overrides the max delays. The
// constraints name the flat netlist's registers, as in ring_counter.
// Word framing is left to the reader, which slips bits after the crossing, so no
// control signal crosses back into this domain.
module rx_gearbox (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  nibble,
  input  logic [3:0]  read_pointer_gray,
  output logic [3:0]  write_pointer_gray,
  output logic [63:0] storage
);

  logic       second_half;
  logic [3:0] first_nibble;
  logic [3:0] write_pointer;
  logic [3:0] write_pointer_next;
  logic [3:0] read_pointer_sync;
  logic       full;

  bit_synchronizer #(.WIDTH(4)) read_pointer_synchronizer (
    .clk         (clk),
    .rst_n       (rst_n),
    .source      (read_pointer_gray),
    .destination (read_pointer_sync)
  );

  // Full when the pointers differ in their top two Gray bits only
  assign full = write_pointer_gray == {~read_pointer_sync[3:2], read_pointer_sync[1:0]};
  assign write_pointer_next = write_pointer + 4'd1;

  // Pair nibbles and write
  // A full FIFO drops the byte, because the link cannot be stalled.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      second_half        <= 1'b0;
      first_nibble       <= 4'd0;
      write_pointer      <= 4'd0;
      write_pointer_gray <= 4'd0;
      storage            <= 64'd0;
    end else begin
      second_half <= !second_half;
      if (!second_half) begin
        first_nibble <= nibble;
      end else if (!full) begin
        storage[write_pointer[2:0] * 8 +: 8] <= {nibble, first_nibble};
        write_pointer      <= write_pointer_next;
        write_pointer_gray <= write_pointer_next ^ (write_pointer_next >> 1);
      end
    end
  end

endmodule
