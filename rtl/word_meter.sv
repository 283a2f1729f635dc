// Training word meter

// Waits for the strobe to reach its target and settle, then counts checker errors,
// error words and ones over a fixed number of received words. With skip_alignment
// the words at frame positions 127, 0, 1 and 2 are left out: the alignment word,
// the word whose check it spoils, and a spare word on each side.
module word_meter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       hold,
  input  logic       ready,
  input  logic [5:0] words,
  input  logic       skip_alignment,
  input  logic       word_valid,
  input  logic [7:0] word,
  input  logic [6:0] frame_position,
  input  logic [7:0] check_errors,
  input  logic       zero_run,
  output logic       done,
  output logic [5:0] error_words,
  output logic [8:0] error_bits,
  output logic [8:0] ones,
  output logic       zero_seen,
  output logic       burst
);

  localparam logic [3:0] SETTLE_CYCLES = 4'd8;

  logic       running;
  logic [3:0] settle;
  logic [5:0] counted;
  logic [5:0] first_error;
  logic [5:0] last_error;
  logic       skipped;
  logic [3:0] word_errors;
  logic [3:0] word_ones;

  assign skipped = skip_alignment &&
                   (frame_position == 7'd127 || frame_position <= 7'd2);

  always_comb begin
    word_errors = 4'd0;
    word_ones   = 4'd0;
    for (int j = 0; j < 8; j++) begin
      word_errors = word_errors + {3'd0, check_errors[j]};
      word_ones   = word_ones + {3'd0, word[j]};
    end
  end

  // A burst of errors within three neighbouring words is one alignment word
  assign burst = error_words == 6'd0 || last_error - first_error <= 6'd2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      done        <= 1'b0;
      settle      <= 4'd0;
      counted     <= 6'd0;
      error_words <= 6'd0;
      error_bits  <= 9'd0;
      ones        <= 9'd0;
      zero_seen   <= 1'b0;
      first_error <= 6'd0;
      last_error  <= 6'd0;
    end else begin
      if (start) begin
        running <= 1'b1;
        done    <= 1'b0;
      end

      // Restart the measurement while held or not yet started
      if (start || hold || !ready) begin
        settle      <= 4'd0;
        counted     <= 6'd0;
        error_words <= 6'd0;
        error_bits  <= 9'd0;
        ones        <= 9'd0;
        zero_seen   <= 1'b0;
      end else if (running) begin
        if (settle != SETTLE_CYCLES) begin
          settle <= settle + 4'd1;
        end else if (word_valid) begin
          counted <= counted + 6'd1;
          ones    <= ones + {5'd0, word_ones};
          if (!skipped) begin
            error_bits <= error_bits + {5'd0, word_errors};
            if (zero_run) zero_seen <= 1'b1;
            if (word_errors != 4'd0) begin
              error_words <= error_words + 6'd1;
              last_error  <= counted;
              if (error_words == 6'd0) first_error <= counted;
            end
          end
          if (counted + 6'd1 == words) begin
            running <= 1'b0;
            done    <= 1'b1;
          end
        end
      end
    end
  end

endmodule
