// Lane logic top

// Clock domains: clk_word (sequencer, registers, checker, FIFO read side),
// clk_nibble_tx (8:4 stage), clk_nibble_rx (4:8 stage, FIFO write side) and ring
// (strobe_ring edge counter). Each is a clock of the flow's constraints, and each
// domain releases its own reset. The crossings and their constraints are given in
// tx_gearbox, rx_gearbox and ring_counter.
// Constraints:
//   set_input_delay 0 -clock clk_word [get_ports {rst_n train_grant}]
//   set_max_delay -ignore_clock_latency $word_period -from [get_ports {rst_n train_grant}]
//   set_false_path -hold -from [get_ports {rst_n train_grant}]
// rst_n and train_grant come from the user's side with no fixed phase to clk_word and
// each enters a synchroniser, so they keep one clk_word period for their spread and
// no hold check. The zero input delay only gives the timer a start for that bound.
module lane_logic #(
  // Reset value of the drift limit register, the ring count change over 256 cycles
  // that starts a retrain. At slow a count moves the receive clock path by about 9 ps,
  // so a retrain starts at 10 counts, inside the smaller margin from the trained strobe
  // to the window's edges (95 ps, early at slow).
  parameter int DRIFT_LIMIT = 9
) (
  input  logic       clk_word,
  input  logic       clk_nibble_tx,
  input  logic       clk_nibble_rx,
  input  logic       rst_n,

  input  logic [7:0] tx_word,
  output logic [3:0] tx_nibble,
  output logic [2:0] tx_code,
  output logic [1:0] tx_width,

  input  logic [3:0] rx_nibble,
  output logic [7:0] rx_word,
  output logic       rx_valid,

  output logic [4:0] trim0,
  output logic [4:0] trim1,
  output logic [4:0] trim2,
  output logic [4:0] trim3,
  output logic [4:0] thr,
  output logic [5:0] strobe,
  output logic [63:1] strobe_on,
  output logic [2:0] cal_sel,

  output logic       train_request,
  input  logic       train_grant,
  output logic       ring_enable,
  input  logic       ring,
  output logic [9:0] status,
  output logic       clock_enable,

  input  logic [6:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata
);

  // Quiet words at the start of each training pattern
  localparam int PREAMBLE_WORDS = 768;

  logic         word_rst_n;
  logic         nibble_tx_rst_n;
  logic         nibble_rx_rst_n;
  logic         ring_rst_n;

  logic         grant;
  logic [7:0]   framed_word;
  logic         word_toggle;

  logic [3:0]   write_pointer_gray;
  logic [3:0]   read_pointer_gray;
  logic [63:0]  fifo_storage;
  logic [7:0]   fifo_byte;
  logic         fifo_valid;
  logic         clock_running;
  logic         clock_lost;
  logic [7:0]   alignment_match;
  logic [2:0]   slip;

  logic [15:0]  ring_gray;
  logic [15:0]  ring_gray_sync;

  logic         scan_request;
  logic         restart_request;
  logic [7:0]   thr_floor;
  logic [7:0]   ui_codes;
  logic [7:0]   scan_strobe_start;
  logic [7:0]   scan_strobe_stride;
  logic [7:0]   scan_thr_start;
  logic [7:0]   scan_thr_stride;
  logic [7:0]   drift_limit;
  logic         drift_monitor;
  logic [19:0]  trims;
  logic [7:0]   error_count;
  logic [5:0]   trained_strobe;
  logic [4:0]   trained_thr;
  logic [15:0]  training_cycles;
  logic [255:0] margin_map;

  // Resets
  // The other domains take their reset from the word domain's synchronised reset,
  // so a domain whose clock is stopped during reset (forwarded clock, ring) still
  // sees a reset edge.

  reset_synchronizer word_reset (
    .clk        (clk_word),
    .rst_n      (rst_n),
    .rst_n_sync (word_rst_n)
  );

  reset_synchronizer nibble_tx_reset (
    .clk        (clk_nibble_tx),
    .rst_n      (word_rst_n),
    .rst_n_sync (nibble_tx_rst_n)
  );

  reset_synchronizer nibble_rx_reset (
    .clk        (clk_nibble_rx),
    .rst_n      (word_rst_n),
    .rst_n_sync (nibble_rx_rst_n)
  );

  reset_synchronizer ring_reset (
    .clk        (ring),
    .rst_n      (word_rst_n),
    .rst_n_sync (ring_rst_n)
  );

  // Training grant
  // The grant comes from the user's control path with no fixed phase to clk_word, so
  // train_grant is a false path into the synchroniser.
  bit_synchronizer grant_synchronizer (
    .clk         (clk_word),
    .rst_n       (word_rst_n),
    .source      (train_grant),
    .destination (grant)
  );

  // Transmit side

  tx_framer #(.PREAMBLE_WORDS(PREAMBLE_WORDS)) framer (
    .clk          (clk_word),
    .rst_n        (word_rst_n),
    .grant        (grant),
    .payload      (tx_word),
    .word         (framed_word),
    .word_toggle  (word_toggle),
    .clock_enable (clock_enable)
  );

  tx_gearbox transmit_gearbox (
    .clk         (clk_nibble_tx),
    .rst_n       (nibble_tx_rst_n),
    .word        (framed_word),
    .word_toggle (word_toggle),
    .nibble      (tx_nibble)
  );

  // Receive side

  rx_gearbox receive_gearbox (
    .clk                (clk_nibble_rx),
    .rst_n              (nibble_rx_rst_n),
    .nibble             (rx_nibble),
    .read_pointer_gray  (read_pointer_gray),
    .write_pointer_gray (write_pointer_gray),
    .storage            (fifo_storage)
  );

  rx_fifo_read fifo_read (
    .clk                (clk_word),
    .rst_n              (word_rst_n),
    .write_pointer_gray (write_pointer_gray),
    .storage            (fifo_storage),
    .read_pointer_gray  (read_pointer_gray),
    .byte_out           (fifo_byte),
    .byte_valid         (fifo_valid),
    .clock_running      (clock_running),
    .clock_lost         (clock_lost)
  );

  word_aligner aligner (
    .clk             (clk_word),
    .rst_n           (word_rst_n),
    .byte_in         (fifo_byte),
    .byte_valid      (fifo_valid),
    .slip            (slip),
    .word            (rx_word),
    .word_valid      (rx_valid),
    .alignment_match (alignment_match)
  );

  // Drift monitor

  ring_counter ring_edges (
    .clk        (ring),
    .rst_n      (ring_rst_n),
    .count_gray (ring_gray)
  );

  bit_synchronizer #(.WIDTH(16)) ring_synchronizer (
    .clk         (clk_word),
    .rst_n       (word_rst_n),
    .source      (ring_gray),
    .destination (ring_gray_sync)
  );

  // Control

  register_block #(.DRIFT_LIMIT(DRIFT_LIMIT)) registers (
    .clk                (clk_word),
    .rst_n              (word_rst_n),
    .address            (reg_addr),
    .write_data         (reg_wdata),
    .write              (reg_write),
    .read_data          (reg_rdata),
    .scan_request       (scan_request),
    .restart_request    (restart_request),
    .tx_code            (tx_code),
    .tx_width           (tx_width),
    .thr_floor          (thr_floor),
    .ui_codes           (ui_codes),
    .scan_strobe_start  (scan_strobe_start),
    .scan_strobe_stride (scan_strobe_stride),
    .scan_thr_start     (scan_thr_start),
    .scan_thr_stride    (scan_thr_stride),
    .drift_limit        (drift_limit),
    .drift_monitor      (drift_monitor),
    .status             (status),
    .strobe             (trained_strobe),
    .thr                (trained_thr),
    .trims              (trims),
    .slip               (slip),
    .errors             (error_count),
    .training_cycles    (training_cycles),
    .margin_map         (margin_map)
  );

  lane_sequencer #(.PREAMBLE_WORDS(PREAMBLE_WORDS)) sequencer (
    .clk                (clk_word),
    .rst_n              (word_rst_n),
    .thr_floor          (thr_floor),
    .ui_codes           (ui_codes),
    .scan_strobe_start  (scan_strobe_start),
    .scan_strobe_stride (scan_strobe_stride),
    .scan_thr_start     (scan_thr_start),
    .scan_thr_stride    (scan_thr_stride),
    .drift_limit        (drift_limit),
    .drift_monitor      (drift_monitor),
    .scan_request       (scan_request),
    .restart_request    (restart_request),
    .grant              (grant),
    .clock_running      (clock_running),
    .clock_lost         (clock_lost),
    .word_valid         (rx_valid),
    .word               (rx_word),
    .alignment_match    (alignment_match),
    .ring_count_gray    (ring_gray_sync),
    .strobe             (strobe),
    .thr                (thr),
    .trims              (trims),
    .cal_sel            (cal_sel),
    .slip               (slip),
    .train_request      (train_request),
    .ring_enable        (ring_enable),
    .status             (status),
    .error_count        (error_count),
    .trained_strobe     (trained_strobe),
    .trained_thr        (trained_thr),
    .training_cycles    (training_cycles),
    .margin_map         (margin_map)
  );

  // Strobe line inputs

  strobe_thermometer strobe_decode (
    .clk   (clk_word),
    .rst_n (word_rst_n),
    .code  (strobe),
    .on    (strobe_on)
  );

  assign trim0 = trims[4:0];
  assign trim1 = trims[9:5];
  assign trim2 = trims[14:10];
  assign trim3 = trims[19:15];

endmodule
