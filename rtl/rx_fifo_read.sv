// Receive FIFO read side

// Destination half of the receive crossing, on clk_word (constraints are listed
// with rx_gearbox). Reads whenever the FIFO holds a byte, since both dies' word
// clocks share the package reference and the fill stays within a word or two.
// A write pointer that has not moved for 64 cycles means the forwarded clock is lost.
module rx_fifo_read (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  write_pointer_gray,
  input  logic [63:0] storage,
  output logic [3:0]  read_pointer_gray,
  output logic [7:0]  byte_out,
  output logic        byte_valid,
  output logic        clock_running,
  output logic        clock_lost
);

  localparam int LOST_CYCLES = 64;

  logic [3:0] write_pointer_sync;
  logic [3:0] write_pointer_last;
  logic [3:0] read_pointer;
  logic [3:0] read_pointer_next;
  logic [6:0] idle_cycles;
  logic       written_once;
  logic       empty;

  bit_synchronizer #(.WIDTH(4)) write_pointer_synchronizer (
    .clk         (clk),
    .rst_n       (rst_n),
    .source      (write_pointer_gray),
    .destination (write_pointer_sync)
  );

  assign empty             = read_pointer_gray == write_pointer_sync;
  assign read_pointer_next = read_pointer + 4'd1;

  // Read one byte a cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_pointer      <= 4'd0;
      read_pointer_gray <= 4'd0;
      byte_out          <= 8'd0;
      byte_valid        <= 1'b0;
    end else begin
      byte_valid <= !empty;
      if (!empty) begin
        byte_out          <= storage[read_pointer[2:0] * 8 +: 8];
        read_pointer      <= read_pointer_next;
        read_pointer_gray <= read_pointer_next ^ (read_pointer_next >> 1);
      end
    end
  end

  // Watch for writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_pointer_last <= 4'd0;
      idle_cycles        <= 7'd0;
      written_once       <= 1'b0;
    end else begin
      write_pointer_last <= write_pointer_sync;
      if (write_pointer_sync != write_pointer_last) begin
        idle_cycles  <= 7'd0;
        written_once <= 1'b1;
      end else if (idle_cycles != LOST_CYCLES[6:0]) begin
        idle_cycles <= idle_cycles + 7'd1;
      end
    end
  end

  assign clock_lost    = idle_cycles == LOST_CYCLES[6:0];
  assign clock_running = written_once && !clock_lost;

endmodule
