// Ring edge counter

// Source half of the ring crossing, on ring with its own reset from ring_reset in
// lane_logic. Only the Gray register crosses, into ring_synchronizer on clk_word,
// the destination half.
// Constraints:
//   create_clock -name ring -period $ring_period [get_ports ring]
//   set_max_delay -ignore_clock_latency $ring_period -from [get_clocks ring] \
//     -to [get_cells *ring_synchronizer.first*]
//   set_false_path -hold -from [get_clocks ring] -to [get_cells *ring_synchronizer.first*]
//   set_false_path -from [get_cells *word_reset.stages*] -to [get_clocks ring]
// The flow takes $ring_period from strobe_ring's figures at its fastest corner. One
// ring period keeps the Gray bits within one code of each other at the capture flops.
// ring_reset asserts from word_rst_n at any time and releases on ring, so that path
// is false. The constraints name the flat netlist's registers, because synthesis
// renames the nets between them and merges the top Gray bit with the binary one.
// Never put ring and clk_word in set_clock_groups -asynchronous, because it
// overrides the max delay.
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
