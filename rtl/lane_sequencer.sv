// Lane bring-up sequencer

// Step numbers double as the time-out codes in status[3:1]. The steps that need
// the training pattern wait while train_grant is low, and their timers stop with them,
// so a separate grant-wait count and the scan's own limit end a wait that never ends.
module lane_sequencer #(
  // Words of the transmitting die's quiet preamble after each rise of the grant
  parameter int PREAMBLE_WORDS = 768,
  // Cycles a training step may wait for the grant and the preamble behind it. The
  // preamble holds a step for up to 832 cycles after the grant rises, which leaves
  // the user's control path at least 1200 cycles (7.7 us) to carry the request, and
  // a bring-up that waits that long still ends inside the 7812-cycle (50 us) budget.
  parameter int GRANT_WAIT_LIMIT = 2048,
  // Cycles a margin scan may take, grant wait included. A scan of 128 cells takes
  // about 4400 of them with the preamble, and the limit leaves room for a slow grant.
  parameter int SCAN_LIMIT = 8192
) (
  input  logic         clk,
  input  logic         rst_n,

  input  logic [7:0]   thr_floor,
  input  logic [7:0]   ui_codes,
  input  logic [7:0]   scan_strobe_start,
  input  logic [7:0]   scan_strobe_stride,
  input  logic [7:0]   scan_thr_start,
  input  logic [7:0]   scan_thr_stride,
  input  logic [7:0]   drift_limit,
  input  logic         drift_monitor,
  input  logic         scan_request,
  input  logic         restart_request,

  input  logic         grant,
  input  logic         clock_running,
  input  logic         clock_lost,
  input  logic         word_valid,
  input  logic [7:0]   word,
  input  logic [7:0]   alignment_match,
  input  logic [15:0]  ring_count_gray,

  output logic [5:0]   strobe,
  output logic [4:0]   thr,
  output logic [19:0]  trims,
  output logic [2:0]   cal_sel,
  output logic [2:0]   slip,
  output logic         train_request,
  output logic         ring_enable,
  output logic [9:0]   status,
  output logic [7:0]   error_count,
  output logic [5:0]   trained_strobe,
  output logic [4:0]   trained_thr,
  output logic [15:0]  training_cycles,
  output logic [255:0] margin_map
);

  localparam logic [3:0] START       = 4'd0;
  localparam logic [3:0] CALIBRATE   = 4'd1;
  localparam logic [3:0] COARSE      = 4'd2;
  localparam logic [3:0] THRESHOLD   = 4'd3;
  localparam logic [3:0] ALIGN       = 4'd4;
  localparam logic [3:0] FINE        = 4'd5;
  localparam logic [3:0] RECENTRE    = 4'd6;
  localparam logic [3:0] RING        = 4'd7;
  localparam logic [3:0] TRAINED     = 4'd8;
  localparam logic [3:0] SCAN        = 4'd9;
  localparam logic [3:0] STOPPED     = 4'd10;

  localparam int START_CYCLES      = 64;
  localparam int GRANT_SETTLE      = 16;
  localparam int ERROR_GUARD       = 32;
  localparam int RING_WARMUP       = 16;
  localparam int RING_WINDOW       = 256;
  localparam int CALIBRATE_WORDS   = 16;
  localparam int SWEEP_WORDS       = 32;
  localparam int SCAN_WORDS        = 16;
  localparam logic [3:0] FRAME_SETTLE = 4'd15;

  // What the re-centre measures
  localparam logic [1:0] SPAN_SWEEP  = 2'd0;
  localparam logic [1:0] SPAN_COPY   = 2'd2;

  // Preamble timing, counted from this die's grant
  // The other die's grant may rise up to about 48 cycles earlier or later, and the
  // line reaches the words here about 10 cycles after it leaves the other die, so the
  // offset calibration starts 64 cycles into the preamble and the pattern steps wait
  // 64 cycles past its end. CALIBRATE_LIMIT must fit between the two with margin.
  localparam int CALIBRATE_LEAD    = 64;
  localparam int PATTERN_START     = PREAMBLE_WORDS + 64;

  // Time-outs sit above each step's longest normal run
  // The threshold step first walks the strobe back from the last coarse code (up to 60
  // cycles), and at slow the quiet band can leave several codes above the floor dirty
  // before the five-probe search, so its limit covers the walk and twelve probes. The
  // re-centre restarts its timer at each threshold and each copy it measures, and an
  // edge walk that crosses the whole window takes as long as a fine sweep.
  localparam logic [11:0] CALIBRATE_LIMIT = 12'd640;
  localparam logic [11:0] COARSE_LIMIT    = 12'd840;
  localparam logic [11:0] THRESHOLD_LIMIT = 12'd640;
  localparam logic [11:0] ALIGN_LIMIT     = 12'd400;
  localparam logic [11:0] FINE_LIMIT      = 12'd2900;
  localparam logic [11:0] RECENTRE_LIMIT  = 12'd2900;
  localparam logic [11:0] RING_LIMIT      = 12'd300;

  logic [3:0]  state;
  logic [11:0] step_timer;
  logic [11:0] step_limit;
  logic        timed_out;
  logic        training_step;
  logic        needs_grant;
  logic        hold;
  logic [11:0] grant_wait;
  logic        grant_timed_out;
  logic        grant_stop;
  logic [13:0] scan_timer;
  logic        scan_timed_out;
  logic        scan_stop;

  logic [4:0]  grant_count;
  logic        grant_ok;
  logic        grant_last;
  logic [5:0]  grant_steady;
  logic [10:0] preamble_count;
  logic        line_quiet;
  logic        pattern_ready;

  logic [6:0]  start_count;
  logic [15:0] cycle_count;
  logic        trained;
  logic [2:0]  timeout_step;
  logic        drift_seen;
  logic        scan_done;
  logic        scan_pending;
  logic        retraining;
  logic        checking_drift;
  logic        hopped;
  logic        copy_check;
  logic        frame_advance;
  logic        frame_retreat;

  logic [5:0]  strobe_target;
  logic        strobe_ready;
  logic        probe_outstanding;
  logic        meter_start;
  logic        result_valid;
  logic [1:0]  phase;
  logic [6:0]  index;

  logic [1:0]  comparator;
  logic [2:0]  cal_bit;
  logic        polarity;

  logic [6:0]  run_start;
  logic [6:0]  run_length;
  logic [6:0]  best_start;
  logic [6:0]  best_length;
  logic [5:0]  fewest_errors;
  logic [6:0]  fewest_index;

  logic [4:0]  search_low;
  logic [4:0]  search_high;
  logic [4:0]  thr_work;
  logic [5:0]  aligned_code;
  logic [5:0]  fine_low;
  logic [5:0]  fine_high;

  logic [1:0]  span_mode;
  logic        span_upper;
  logic        walk_started;
  logic        walk_outward;
  logic        span_cut;
  logic [5:0]  span_centre;
  logic [5:0]  span_low;
  logic [5:0]  guide_low;
  logic [5:0]  guide_high;
  logic [5:0]  older_low;
  logic [5:0]  older_high;
  logic [5:0]  last_low;
  logic [5:0]  last_high;
  logic [6:0]  peak_length;
  logic        span_taken;
  logic        held_ready;
  logic [5:0]  held_low_taken;
  logic [5:0]  held_high_taken;
  logic [6:0]  held_next_taken;
  logic [6:0]  length_taken;
  logic        taken_empty;
  logic [5:0]  taken_low;
  logic [5:0]  taken_high;
  logic [6:0]  held_length;
  logic [4:0]  widest_thr;
  logic [5:0]  widest_low;
  logic [5:0]  widest_high;

  logic        candidate_valid;
  logic [3:0]  check_count;
  logic [15:0] frame_seen;
  logic [2:0]  candidate_slip;
  logic [6:0]  candidate_distance;
  logic [6:0]  frame_position;

  logic [8:0]  ring_timer;
  logic [15:0] ring_count;
  logic [15:0] ring_start;
  logic [15:0] ring_reference;
  logic [15:0] drift_timer;

  logic [7:0]  check_errors;
  logic        zero_run;
  logic [5:0]  meter_words;
  logic        meter_skip;
  logic        meter_done;
  logic [5:0]  meter_error_words;
  logic [8:0]  meter_error_bits;
  logic [8:0]  meter_ones;
  logic        meter_zero;
  logic        meter_burst;

  // Error checks on the aligned words

  prbs7_checker prbs_checker (
    .clk      (clk),
    .rst_n    (rst_n),
    .valid    (word_valid),
    .word     (word),
    .errors   (check_errors),
    .zero_run (zero_run)
  );

  word_meter meter (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (meter_start),
    .hold           (hold),
    .ready          (strobe_ready),
    .words          (meter_words),
    .skip_alignment (meter_skip),
    .word_valid     (word_valid),
    .word           (word),
    .frame_position (frame_position),
    .check_errors   (check_errors),
    .zero_run       (zero_run),
    .done           (meter_done),
    .error_words    (meter_error_words),
    .error_bits     (meter_error_bits),
    .ones           (meter_ones),
    .zero_seen      (meter_zero),
    .burst          (meter_burst)
  );

  // Decode the state

  assign training_step = state >= CALIBRATE && state <= RING;
  assign needs_grant   = (state >= CALIBRATE && state <= RECENTRE) || state == SCAN;
  assign line_quiet    = preamble_count >= 11'(CALIBRATE_LEAD);
  assign pattern_ready = preamble_count == 11'(PATTERN_START);
  assign hold          = needs_grant && (!grant_ok || (state == CALIBRATE ? !line_quiet : !pattern_ready));
  assign strobe_ready  = strobe == strobe_target;
  assign result_valid  = probe_outstanding && meter_done && !meter_start;

  always_comb begin
    case (state)
      CALIBRATE: step_limit = CALIBRATE_LIMIT;
      COARSE:    step_limit = COARSE_LIMIT;
      THRESHOLD: step_limit = THRESHOLD_LIMIT;
      ALIGN:     step_limit = ALIGN_LIMIT;
      FINE:      step_limit = FINE_LIMIT;
      RECENTRE:  step_limit = RECENTRE_LIMIT;
      default:   step_limit = RING_LIMIT;
    endcase
  end

  assign timed_out       = training_step && step_timer == step_limit;
  assign grant_timed_out = grant_wait == 12'(GRANT_WAIT_LIMIT);
  assign scan_timed_out  = state == SCAN && phase != 2'd1 && scan_timer == 14'(SCAN_LIMIT);

  always_comb begin
    case (state)
      CALIBRATE: meter_words = CALIBRATE_WORDS[5:0];
      SCAN:      meter_words = SCAN_WORDS[5:0];
      default:   meter_words = SWEEP_WORDS[5:0];
    endcase
  end

  // Frame positions are known only after word alignment
  assign meter_skip = state == FINE || state == RECENTRE || state == SCAN;

  // Work out the search and sweep arithmetic

  logic [4:0]  floor_code;
  logic        majority;
  logic [4:0]  trim_current;
  logic [3:0]  magnitude_kept;
  logic [3:0]  magnitude_trial;
  logic        clean_burst;
  logic        clean_framed;
  logic        clean;
  logic [6:0]  run_start_next;
  logic [6:0]  run_length_next;
  logic [6:0]  best_start_next;
  logic [6:0]  best_length_next;
  logic [6:0]  fewest_index_next;
  logic [5:0]  coarse_best;
  logic [5:0]  fine_centre;
  logic [4:0]  upper_mid;
  logic [6:0]  half_ui;
  logic [7:0]  fine_top;
  logic [8:0]  copy_above;
  logic        hop_up;
  logic        hop_down;
  logic        cut_by_window;
  logic [23:0] frame_window;
  logic        frame_kept;
  logic        frame_later;
  logic        frame_earlier;
  logic [12:0] scan_strobe_code;
  logic [11:0] scan_thr_code;
  logic [1:0]  scan_class;
  logic [15:0] ring_binary;
  logic [15:0] ring_delta;
  logic [15:0] ring_delta_taken;
  logic [15:0] ring_drift;
  logic        drifted;
  logic [3:0]  word_error_bits;

  assign floor_code = thr_floor > 8'd31 ? 5'd31 : thr_floor[4:0];

  // Majority of 64 held decisions, each seen in two bits
  assign majority     = meter_ones > 9'd64;
  assign trim_current = trims[comparator * 5 +: 5];

  // Drop the bit under test once the polarity flips, then try the next one down
  assign magnitude_kept  = majority != polarity ? trim_current[3:0] & ~(4'd1 << cal_bit[1:0])
                                                : trim_current[3:0];
  assign magnitude_trial = cal_bit != 3'd0 ? magnitude_kept | (4'd1 << (cal_bit[1:0] - 2'd1))
                                           : magnitude_kept;

  assign clean_burst  = !meter_zero && meter_burst;
  assign clean_framed = !meter_zero && meter_error_words == 6'd0;
  assign clean        = meter_skip ? clean_framed : clean_burst;

  // Track the longest clean run of a sweep
  always_comb begin
    run_length_next = clean ? run_length + 7'd1 : 7'd0;
    run_start_next  = clean && run_length == 7'd0 ? index : run_start;
    if (run_length_next > best_length) begin
      best_length_next = run_length_next;
      best_start_next  = run_start_next;
    end else begin
      best_length_next = best_length;
      best_start_next  = best_start;
    end
    // A dead code checks clean on its zeros, so it never counts as the fewest errors
    fewest_index_next = !meter_zero && meter_error_words < fewest_errors ? index : fewest_index;
  end

  assign coarse_best = best_length_next != 7'd0
                       ? {best_start_next[3:0], 2'b00} + 6'({best_length_next[4:0] - 5'd1, 1'b0})
                       : {fewest_index_next[3:0], 2'b00};
  assign fine_centre = best_start_next[5:0] + ((best_length_next[5:0] - 6'd1) >> 1);

  assign upper_mid = 5'(({1'b0, search_low} + {1'b0, search_high} + 6'd1) >> 1);

  // Fine training stays within half a UI of the aligned code
  assign half_ui  = ui_codes[7:1];
  assign fine_top = {2'b00, aligned_code} + {1'b0, half_ui};

  assign fine_low  = {1'b0, half_ui} < {1'b0, aligned_code} ? 6'({1'b0, aligned_code} - half_ui) : 6'd0;
  assign fine_high = fine_top > 8'd63 ? 6'd63 : fine_top[5:0];

  // Move to the neighbouring copy of the eye when a retrain finds it cut by an end of the range
  assign copy_above = {3'd0, fine_centre} + {1'b0, ui_codes};
  assign hop_up     = retraining && !hopped && fine_low == 6'd0 && best_start_next == 7'd0 &&
                      copy_above <= 9'd63;
  assign hop_down   = retraining && !hopped && fine_high == 6'd63 &&
                      best_start_next + best_length_next == 7'd64 && {2'd0, fine_centre} >= ui_codes;

  // Sweep again around an eye that the window itself cuts
  assign cut_by_window = !hopped &&
                         ((best_start_next == {1'b0, fine_low} && fine_low != 6'd0) ||
                          (best_start_next + best_length_next == {1'b0, fine_high} + 7'd1 && fine_high != 6'd63));

  // Bound the edge walks to half a UI around the code they measure
  logic [7:0]  span_top;
  logic [5:0]  span_window_low;
  logic [5:0]  span_window_high;
  logic [5:0]  widest_centre;
  logic [5:0]  guess_low;
  logic [5:0]  guess_high;
  logic        copy_below;

  assign span_top         = {2'b00, span_centre} + {1'b0, half_ui};
  assign span_window_low  = {1'b0, half_ui} < {1'b0, span_centre} ? 6'({1'b0, span_centre} - half_ui) : 6'd0;
  assign span_window_high = span_top > 8'd63 ? 6'd63 : span_top[5:0];

  assign widest_centre = 6'(({1'b0, widest_low} + {1'b0, widest_high}) >> 1);

  // Start each walk at the edges of the last span measured, one UI lower for the copy below
  // A copy lies below wherever its centre is on the line, and it can be cut at code 0.
  assign copy_below = {2'b00, widest_centre} >= ui_codes;

  always_comb begin
    if (guide_low < span_window_low)        guess_low = span_window_low;
    else if (guide_low > span_centre)       guess_low = span_centre;
    else                                    guess_low = guide_low;
    if (guide_high > span_window_high)      guess_high = span_window_high;
    else if (guide_high < span_centre)      guess_high = span_centre;
    else                                    guess_high = guide_high;
  end

  // Walk one edge of the clean span a code at a time
  // The first probe sets the direction: clean walks away from the centre until a code is
  // dirty, dirty walks towards it until a code is clean. A dirty centre leaves no span.
  logic        walk_away;
  logic        walk_done;
  logic        walk_empty;
  logic        walk_cut;
  logic [5:0]  walk_edge;
  logic [5:0]  walk_next;
  logic        copy_whole;
  logic [6:0]  widest_below;
  logic [5:0]  copy_shift;
  logic        copy_fits;

  always_comb begin
    walk_away  = walk_started ? walk_outward : clean;
    walk_done  = 1'b0;
    walk_empty = 1'b0;
    walk_cut   = 1'b0;
    walk_edge  = strobe_target;
    walk_next  = strobe_target;
    if (walk_away && !clean) begin
      walk_done = 1'b1;
      walk_edge = span_upper ? strobe_target - 6'd1 : strobe_target + 6'd1;
    end else if (walk_away) begin
      if (strobe_target == (span_upper ? span_window_high : span_window_low)) begin
        walk_done = 1'b1;
        walk_cut  = 1'b1;
      end else begin
        walk_next = span_upper ? strobe_target + 6'd1 : strobe_target - 6'd1;
      end
    end else if (clean) begin
      walk_done = 1'b1;
    end else if (strobe_target == span_centre) begin
      walk_done  = 1'b1;
      walk_empty = 1'b1;
    end else begin
      walk_next = span_upper ? strobe_target - 6'd1 : strobe_target + 6'd1;
    end
  end

  assign copy_whole   = !walk_empty && !walk_cut && !span_cut;

  // Take a copy cut at code 0 where the present span, moved down to the copy's upper edge, starts at
  // code 0 or above. The move is the distance between the upper edges rather than ui_codes, which is
  // rounded and can leave the strobe a code or two off the copy's centre.
  assign widest_below = {1'b0, widest_high} - {1'b0, widest_low};
  assign copy_shift   = widest_high - walk_edge;
  assign copy_fits    = !walk_empty && !walk_cut && span_low == 6'd0 && {1'b0, walk_edge} >= widest_below;

  // Hold the span over the threshold below and above
  // The codes clean at all three thresholds are the new span and the two before it, so the
  // held span belongs to the code below the one just measured. An empty span is kept as
  // low 63 and high 0, and its intersection with anything is empty.
  logic [5:0]  new_low;
  logic [5:0]  new_high;
  logic [5:0]  held_low;
  logic [5:0]  held_high;
  logic [6:0]  held_next;
  logic        held_wider;
  logic        sweep_done;

  // The span just measured is registered first, since the walk that ends it already fills a cycle
  logic [6:0]  taken_length;

  always_comb begin
    new_low      = taken_empty ? 6'd63 : taken_low;
    new_high     = taken_empty ? 6'd0 : taken_high;
    taken_length = taken_empty ? 7'd0 : {1'b0, taken_high} - {1'b0, taken_low} + 7'd1;
    held_low  = older_low > last_low ? older_low : last_low;
    held_high = older_high < last_high ? older_high : last_high;
    if (new_low > held_low)   held_low  = new_low;
    if (new_high < held_high) held_high = new_high;
    held_next = held_high >= held_low ? {1'b0, held_high} - {1'b0, held_low} + 7'd1 : 7'd0;
  end

  // Only a code at or above the floor can be taken, and a tie keeps the lower code
  assign held_wider = thr > floor_code && held_next_taken > held_length;

  // Stop once the span has fallen from its peak to no more than the best held span. With a
  // single peak no higher code can then hold a wider one.
  assign sweep_done = thr == 5'd31 ||
                      (length_taken < peak_length && length_taken <= (held_wider ? held_next_taken : held_length));

  // Judge the slip by where the alignment word lies
  // frame_window holds the matches of the words at frame positions 127, 0 and 1, so bit
  // 8 + slip is the alignment word where the slip expects it. A strobe on the copy of the
  // eye one UI later sees every bit one slot earlier and finds it a bit lower.
  assign frame_window  = {alignment_match, frame_seen};
  assign frame_kept    = frame_window[5'd8 + 5'(slip)];
  assign frame_later   = frame_window[5'd7 + 5'(slip)];
  assign frame_earlier = frame_window[5'd9 + 5'(slip)];

  // Place the scan cell
  assign scan_strobe_code = {5'd0, scan_strobe_start} + 13'({4'd0, index[3:0]} * {4'd0, scan_strobe_stride});
  assign scan_thr_code    = {4'd0, scan_thr_start} + 12'({5'd0, index[6:4]} * {3'd0, scan_thr_stride});

  always_comb begin
    if (meter_zero || meter_error_bits >= 9'd16) scan_class = 2'd3;
    else if (meter_error_bits >= 9'd4)           scan_class = 2'd2;
    else if (meter_error_bits != 9'd0)           scan_class = 2'd1;
    else                                         scan_class = 2'd0;
  end

  // Convert the ring count from Gray code
  for (genvar j = 0; j < 16; j++) begin : gray_to_binary
    assign ring_binary[j] = ^ring_count_gray[15:j];
  end

  // Register the count, its change and the drift decision one stage each, because the
  // whole chain missed clk_word at slow. The window's end waits out the three stages.
  assign ring_drift = ring_delta - ring_reference;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ring_count       <= 16'd0;
      ring_delta       <= 16'd0;
      ring_delta_taken <= 16'd0;
      drifted          <= 1'b0;
    end else begin
      ring_count       <= ring_binary;
      ring_delta       <= ring_count - ring_start;
      ring_delta_taken <= ring_delta;
      drifted          <= ring_drift[15] ? (-ring_drift > {8'd0, drift_limit}) : (ring_drift > {8'd0, drift_limit});
    end
  end

  always_comb begin
    word_error_bits = 4'd0;
    for (int j = 0; j < 8; j++) word_error_bits = word_error_bits + {3'd0, check_errors[j]};
  end

  // Follow the training grant
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      grant_count    <= 5'd0;
      grant_ok       <= 1'b0;
      grant_last     <= 1'b0;
      grant_steady   <= 6'd0;
      preamble_count <= 11'd0;
    end else begin
      grant_last <= grant;
      if (!grant)                                   grant_count <= 5'd0;
      else if (grant_count != GRANT_SETTLE[4:0])    grant_count <= grant_count + 5'd1;
      grant_ok <= grant && grant_count == GRANT_SETTLE[4:0];
      if (grant != grant_last)                      grant_steady <= 6'd0;
      else if (grant_steady != ERROR_GUARD[5:0])    grant_steady <= grant_steady + 6'd1;
      if (!grant)                                   preamble_count <= 11'd0;
      else if (!pattern_ready)                      preamble_count <= preamble_count + 11'd1;
    end
  end

  // Count the wait for the grant and the preamble
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                     grant_wait <= 12'd0;
    else if (!training_step || !hold)               grant_wait <= 12'd0;
    else if (grant_wait != 12'(GRANT_WAIT_LIMIT))   grant_wait <= grant_wait + 12'd1;
  end

  // Count the cycles of a margin scan, held or not
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                     scan_timer <= 14'd0;
    else if (state != SCAN)                         scan_timer <= 14'd0;
    else if (scan_timer != 14'(SCAN_LIMIT))         scan_timer <= scan_timer + 14'd1;
  end

  // Step the strobe one code a cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                      strobe <= 6'd0;
    else if (strobe < strobe_target) strobe <= strobe + 6'd1;
    else if (strobe > strobe_target) strobe <= strobe - 6'd1;
  end

  // Count frames from the alignment word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame_position <= 7'd0;
    end else if (state == ALIGN && word_valid && !hold && candidate_valid &&
                 candidate_distance == 7'd127 && alignment_match[candidate_slip]) begin
      frame_position <= 7'd1;
    end else begin
      frame_position <= frame_position + {6'd0, word_valid} + {6'd0, frame_advance} - {6'd0, frame_retreat};
    end
  end

  // Count checker errors after training
  // Counting waits until the grant has been steady for 32 cycles, so the switch
  // between training pattern and payload is never counted.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_count <= 8'd0;
    end else if (state == RING && !checking_drift) begin
      error_count <= 8'd0;
    end else if ((state == TRAINED || (state == RING && checking_drift)) &&
                 grant_steady == ERROR_GUARD[5:0] && grant == grant_last && word_valid &&
                 !(grant && (frame_position == 7'd127 || frame_position <= 7'd2))) begin
      if (zero_run)                                     error_count <= 8'd255;
      else if ({1'b0, error_count} + {5'd0, word_error_bits} > 9'd255) error_count <= 8'd255;
      else                                              error_count <= error_count + {4'd0, word_error_bits};
    end
  end

  // Run the steps
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= START;
      step_timer         <= 12'd0;
      start_count        <= 7'd0;
      cycle_count        <= 16'd0;
      training_cycles    <= 16'd0;
      trained            <= 1'b0;
      timeout_step       <= 3'd0;
      grant_stop         <= 1'b0;
      scan_stop          <= 1'b0;
      drift_seen         <= 1'b0;
      scan_done          <= 1'b0;
      scan_pending       <= 1'b0;
      retraining         <= 1'b0;
      checking_drift     <= 1'b0;
      hopped             <= 1'b0;
      copy_check         <= 1'b0;
      frame_advance      <= 1'b0;
      frame_retreat      <= 1'b0;
      strobe_target      <= 6'd0;
      thr                <= 5'd0;
      trims              <= 20'd0;
      cal_sel            <= 3'd0;
      slip               <= 3'd0;
      train_request      <= 1'b0;
      ring_enable        <= 1'b0;
      probe_outstanding  <= 1'b0;
      meter_start        <= 1'b0;
      phase              <= 2'd0;
      index              <= 7'd0;
      comparator         <= 2'd0;
      cal_bit            <= 3'd0;
      polarity           <= 1'b0;
      run_start          <= 7'd0;
      run_length         <= 7'd0;
      best_start         <= 7'd0;
      best_length        <= 7'd0;
      fewest_errors      <= 6'd63;
      fewest_index       <= 7'd0;
      search_low         <= 5'd0;
      search_high        <= 5'd0;
      thr_work           <= 5'd0;
      span_mode          <= SPAN_SWEEP;
      span_upper         <= 1'b0;
      walk_started       <= 1'b0;
      walk_outward       <= 1'b0;
      span_cut           <= 1'b0;
      span_centre        <= 6'd0;
      span_low           <= 6'd0;
      guide_low          <= 6'd0;
      guide_high         <= 6'd0;
      older_low          <= 6'd63;
      older_high         <= 6'd0;
      last_low           <= 6'd63;
      last_high          <= 6'd0;
      peak_length        <= 7'd0;
      held_length        <= 7'd0;
      span_taken         <= 1'b0;
      held_ready         <= 1'b0;
      held_low_taken     <= 6'd0;
      held_high_taken    <= 6'd0;
      held_next_taken    <= 7'd0;
      length_taken       <= 7'd0;
      taken_empty        <= 1'b0;
      taken_low          <= 6'd0;
      taken_high         <= 6'd0;
      widest_thr         <= 5'd0;
      widest_low         <= 6'd0;
      widest_high        <= 6'd0;
      aligned_code       <= 6'd0;
      trained_strobe     <= 6'd0;
      trained_thr        <= 5'd0;
      candidate_valid    <= 1'b0;
      check_count        <= 4'd0;
      frame_seen         <= 16'd0;
      candidate_slip     <= 3'd0;
      candidate_distance <= 7'd0;
      ring_timer         <= 9'd0;
      ring_start         <= 16'd0;
      ring_reference     <= 16'd0;
      drift_timer        <= 16'd0;
      margin_map         <= 256'd0;
    end else begin
      meter_start   <= 1'b0;
      frame_advance <= 1'b0;
      frame_retreat <= 1'b0;
      if (scan_request) scan_pending <= 1'b1;
      if (cycle_count != 16'hffff) cycle_count <= cycle_count + 16'd1;
      if (training_step && !hold) step_timer <= step_timer + 12'd1;

      // Restart on request or on a lost forwarded clock, else stop on a time-out
      if (restart_request || (clock_lost && state != START)) begin
        state             <= START;
        start_count       <= 7'd0;
        cycle_count       <= 16'd0;
        trained           <= 1'b0;
        timeout_step      <= 3'd0;
        grant_stop        <= 1'b0;
        scan_done         <= 1'b0;
        scan_stop         <= 1'b0;
        retraining        <= 1'b0;
        checking_drift    <= 1'b0;
        train_request     <= 1'b0;
        ring_enable       <= 1'b0;
        cal_sel           <= 3'd0;
        probe_outstanding <= 1'b0;
      end else if (timed_out || grant_timed_out) begin
        state             <= STOPPED;
        timeout_step      <= state[2:0];
        grant_stop        <= grant_timed_out;
        trained           <= 1'b0;
        retraining        <= 1'b0;
        train_request     <= 1'b0;
        ring_enable       <= 1'b0;
        cal_sel           <= 3'd0;
        probe_outstanding <= 1'b0;
      end else begin
        case (state)

          // Wait for the forwarded clock and let the FIFO fill
          START: begin
            if (!clock_running) begin
              start_count <= 7'd0;
            end else if (start_count != START_CYCLES[6:0] - 7'd1) begin
              start_count <= start_count + 7'd1;
            end else begin
              state         <= CALIBRATE;
              step_timer    <= 12'd0;
              train_request <= 1'b1;
              trims         <= 20'd0;
              thr           <= 5'd0;
              cal_sel       <= 3'd4;
              comparator    <= 2'd0;
              cal_bit       <= 3'd4;
            end
          end

          // Trim each comparator's offset by a sign-magnitude search
          CALIBRATE: begin
            if (!probe_outstanding) begin
              probe_outstanding <= 1'b1;
              meter_start       <= 1'b1;
            end else if (result_valid) begin
              probe_outstanding <= 1'b0;
              if (cal_bit == 3'd4) begin
                polarity                    <= majority;
                trims[comparator * 5 +: 5]  <= {majority, 4'b1000};
                cal_bit                     <= 3'd3;
                probe_outstanding           <= 1'b1;
                meter_start                 <= 1'b1;
              end else begin
                trims[comparator * 5 +: 5] <= {trim_current[4], magnitude_trial};
                if (cal_bit != 3'd0) begin
                  cal_bit           <= cal_bit - 3'd1;
                  probe_outstanding <= 1'b1;
                  meter_start       <= 1'b1;
                end else if (comparator != 2'd3) begin
                  comparator        <= comparator + 2'd1;
                  cal_sel           <= {1'b1, comparator + 2'd1};
                  cal_bit           <= 3'd4;
                  probe_outstanding <= 1'b1;
                  meter_start       <= 1'b1;
                end else begin
                  state         <= COARSE;
                  step_timer    <= 12'd0;
                  cal_sel       <= 3'd0;
                  thr           <= floor_code;
                  index         <= 7'd0;
                  run_length    <= 7'd0;
                  best_length   <= 7'd0;
                  fewest_errors <= 6'd63;
                end
              end
            end
          end

          // Sweep 16 strobe codes at the threshold floor
          COARSE: begin
            if (!probe_outstanding) begin
              strobe_target     <= {index[3:0], 2'b00};
              probe_outstanding <= 1'b1;
              meter_start       <= 1'b1;
            end else if (result_valid) begin
              probe_outstanding <= 1'b0;
              run_start         <= run_start_next;
              run_length        <= run_length_next;
              best_start        <= best_start_next;
              best_length       <= best_length_next;
              fewest_index      <= fewest_index_next;
              if (!meter_zero && meter_error_words < fewest_errors) fewest_errors <= meter_error_words;
              if (index != 7'd15) begin
                index             <= index + 7'd1;
                strobe_target     <= {index[3:0] + 4'd1, 2'b00};
                probe_outstanding <= 1'b1;
                meter_start       <= 1'b1;
              end else begin
                state         <= THRESHOLD;
                step_timer    <= 12'd0;
                strobe_target <= coarse_best;
                aligned_code  <= coarse_best;
                thr_work      <= floor_code;
                phase         <= 2'd0;
              end
            end
          end

          // Find the lowest clean threshold at or above the floor, then the highest
          // The quiet band (return lobe and crosstalk) can sit above the floor, so a dirty
          // floor moves the bottom up a code. A lobe too weak for the floor is clean nowhere
          // and keeps the step retrying until its time-out.
          THRESHOLD: begin
            if (!probe_outstanding) begin
              if (phase == 2'd0) begin
                thr               <= thr_work;
                probe_outstanding <= 1'b1;
                meter_start       <= 1'b1;
              end else if (search_low != search_high) begin
                thr               <= upper_mid;
                probe_outstanding <= 1'b1;
                meter_start       <= 1'b1;
              end else begin
                thr_work        <= 5'(({1'b0, thr_work} + {1'b0, search_low}) >> 1);
                thr             <= 5'(({1'b0, thr_work} + {1'b0, search_low}) >> 1);
                state           <= ALIGN;
                step_timer      <= 12'd0;
                candidate_valid <= 1'b0;
              end
            end else if (result_valid) begin
              probe_outstanding <= 1'b0;
              if (phase == 2'd0) begin
                if (clean) begin
                  phase       <= 2'd1;
                  search_low  <= thr_work;
                  search_high <= 5'd31;
                end else begin
                  thr_work <= thr_work == 5'd31 ? floor_code : thr_work + 5'd1;
                end
              end else if (clean) begin
                search_low <= thr;
              end else begin
                search_high <= thr - 5'd1;
              end
            end
          end

          // Slip until the alignment word comes round twice, 128 words apart
          ALIGN: begin
            if (hold) begin
              candidate_valid <= 1'b0;
            end else if (word_valid) begin
              if (candidate_valid && candidate_distance == 7'd127 &&
                  alignment_match[candidate_slip]) begin
                slip         <= candidate_slip;
                state        <= FINE;
                step_timer   <= 12'd0;
                phase        <= 2'd0;
                hopped       <= 1'b0;
                copy_check   <= 1'b0;
                index        <= {1'b0, fine_low};
                run_length   <= 7'd0;
                best_length  <= 7'd0;
              end else if (alignment_match != 8'd0) begin
                candidate_valid    <= 1'b1;
                candidate_distance <= 7'd0;
                for (int s = 7; s >= 0; s--)
                  if (alignment_match[s]) candidate_slip <= 3'(s);
              end else if (candidate_valid) begin
                if (candidate_distance == 7'd127) candidate_valid <= 1'b0;
                candidate_distance <= candidate_distance + 7'd1;
              end
            end
          end

          // Sweep the strobe one code at a time around the aligned code
          FINE: begin
            if (phase == 2'd2) begin
              // Let words strobed at the found code reach the aligner
              if (hold || !strobe_ready) begin
                check_count <= 4'd0;
              end else if (check_count != FRAME_SETTLE) begin
                check_count <= check_count + 4'd1;
              end else begin
                candidate_valid <= 1'b0;
                phase           <= 2'd3;
              end
            end else if (phase == 2'd3) begin
              // Find the alignment word in the words at frame positions 127, 0 and 1
              if (hold) begin
                check_count <= 4'd0;
                phase       <= 2'd2;
              end else if (word_valid && frame_position == 7'd127) begin
                frame_seen      <= {8'd0, alignment_match};
                candidate_valid <= 1'b1;
              end else if (word_valid && frame_position == 7'd0) begin
                frame_seen[15:8] <= alignment_match;
              end else if (word_valid && frame_position == 7'd1 && candidate_valid) begin
                candidate_valid <= 1'b0;
                if (frame_kept || ((frame_later || frame_earlier) && hopped)) begin
                  if (frame_later) begin
                    slip <= slip - 3'd1;
                    if (slip == 3'd0) frame_advance <= 1'b1;
                  end else if (frame_earlier) begin
                    slip <= slip + 3'd1;
                    if (slip == 3'd7) frame_retreat <= 1'b1;
                  end
                  aligned_code <= strobe_target;
                  state        <= RECENTRE;
                  step_timer   <= 12'd0;
                  if (copy_check) begin
                    phase <= 2'd3;
                  end else begin
                    // Keep the fine sweep's run in case no threshold holds a span, then sweep
                    // the thresholds up from the code below the floor
                    widest_thr  <= thr;
                    widest_low  <= best_start[5:0];
                    widest_high <= 6'(best_start + best_length - 7'd1);
                    guide_low   <= best_start[5:0];
                    guide_high  <= 6'(best_start + best_length - 7'd1);
                    span_centre <= strobe_target;
                    span_mode   <= SPAN_SWEEP;
                    thr         <= floor_code != 5'd0 ? floor_code - 5'd1 : 5'd0;
                    older_low   <= 6'd63;
                    older_high  <= 6'd0;
                    last_low    <= 6'd63;
                    last_high   <= 6'd0;
                    peak_length <= 7'd0;
                    held_length <= 7'd0;
                    phase       <= 2'd0;
                  end
                end else if (frame_later) begin
                  // The eye found is the copy one UI later, so slip back a bit as a hop up
                  // would, and sweep again around it
                  slip         <= slip - 3'd1;
                  if (slip == 3'd0) frame_advance <= 1'b1;
                  aligned_code <= strobe_target;
                  hopped       <= 1'b1;
                  phase        <= 2'd1;
                  step_timer   <= 12'd0;
                end else if (frame_earlier) begin
                  slip         <= slip + 3'd1;
                  if (slip == 3'd7) frame_retreat <= 1'b1;
                  aligned_code <= strobe_target;
                  hopped       <= 1'b1;
                  phase        <= 2'd1;
                  step_timer   <= 12'd0;
                end else begin
                  check_count <= 4'd0;
                  phase       <= 2'd2;
                end
              end
            end else if (!probe_outstanding) begin
              if (phase == 2'd1) begin
                index       <= {1'b0, fine_low};
                run_length  <= 7'd0;
                best_length <= 7'd0;
                phase       <= 2'd0;
              end else begin
                strobe_target     <= index[5:0];
                probe_outstanding <= 1'b1;
                meter_start       <= 1'b1;
              end
            end else if (result_valid) begin
              probe_outstanding <= 1'b0;
              run_start         <= run_start_next;
              run_length        <= run_length_next;
              best_start        <= best_start_next;
              best_length       <= best_length_next;
              if (index[5:0] != fine_high) begin
                index             <= index + 7'd1;
                strobe_target     <= index[5:0] + 6'd1;
                probe_outstanding <= 1'b1;
                meter_start       <= 1'b1;
              end else if (best_length_next == 7'd0) begin
                index       <= {1'b0, fine_low};
                run_length  <= 7'd0;
                best_length <= 7'd0;
              end else if (hop_up) begin
                // A strobe one UI later sees every bit one slot earlier, so the slip
                // moves back a bit, and across a word boundary the frame count moves on.
                aligned_code <= copy_above[5:0];
                hopped       <= 1'b1;
                phase        <= 2'd1;
                step_timer   <= 12'd0;
                slip         <= slip - 3'd1;
                if (slip == 3'd0) frame_advance <= 1'b1;
              end else if (hop_down) begin
                aligned_code <= 6'({2'd0, fine_centre} - ui_codes);
                hopped       <= 1'b1;
                phase        <= 2'd1;
                step_timer   <= 12'd0;
                slip         <= slip + 3'd1;
                if (slip == 3'd7) frame_retreat <= 1'b1;
              end else if (cut_by_window) begin
                // A move of about half a UI leaves the eye cut by the sweep's own end,
                // so sweep once more around what was found before judging the slip
                aligned_code <= fine_centre;
                hopped       <= 1'b1;
                phase        <= 2'd1;
                step_timer   <= 12'd0;
              end else begin
                strobe_target <= fine_centre;
                check_count   <= 4'd0;
                phase         <= 2'd2;
              end
            end
          end

          // Find the threshold whose span, held over its neighbours, is widest, then the earliest copy
          // The span is the run of clean codes around the aligned code at one threshold.
          RECENTRE: begin
            if (span_taken) begin
              // Hold the span over its neighbours, then judge it in the next cycle
              span_taken      <= 1'b0;
              held_ready      <= 1'b1;
              held_low_taken  <= held_low;
              held_high_taken <= held_high;
              held_next_taken <= held_next;
              length_taken    <= taken_length;
              if (!taken_empty) begin
                guide_low  <= taken_low;
                guide_high <= taken_high;
              end
              older_low  <= last_low;
              older_high <= last_high;
              last_low   <= new_low;
              last_high  <= new_high;
            end else if (held_ready) begin
              held_ready <= 1'b0;
              if (held_wider) begin
                widest_thr  <= thr - 5'd1;
                widest_low  <= held_low_taken;
                widest_high <= held_high_taken;
                held_length <= held_next_taken;
              end
              if (length_taken > peak_length) peak_length <= length_taken;
              if (sweep_done) begin
                phase <= 2'd3;
              end else begin
                thr   <= thr + 5'd1;
                phase <= 2'd0;
              end
            end else if (!probe_outstanding) begin
              if (phase == 2'd0) begin
                span_upper        <= 1'b0;
                walk_started      <= 1'b0;
                span_cut          <= 1'b0;
                strobe_target     <= guess_low;
                probe_outstanding <= 1'b1;
                meter_start       <= 1'b1;
                phase             <= 2'd1;
                step_timer        <= 12'd0;
              end else if (phase == 2'd3 && copy_below) begin
                span_mode   <= SPAN_COPY;
                thr         <= widest_thr;
                span_centre <= 6'({2'b00, widest_centre} - ui_codes);
                guide_low   <= {2'b00, widest_low} > ui_codes ? 6'({2'b00, widest_low} - ui_codes) : 6'd0;
                guide_high  <= 6'({2'b00, widest_high} - ui_codes);
                phase       <= 2'd0;
              end else begin
                thr            <= widest_thr;
                trained_thr    <= widest_thr;
                strobe_target  <= widest_centre;
                aligned_code   <= widest_centre;
                trained_strobe <= widest_centre;
                state          <= RING;
                step_timer     <= 12'd0;
                phase          <= 2'd0;
                ring_timer     <= 9'd0;
                ring_enable    <= 1'b1;
              end
            end else if (result_valid) begin
              probe_outstanding <= 1'b0;
              walk_started      <= 1'b1;
              if (!walk_started) walk_outward <= clean;
              if (walk_cut) span_cut <= 1'b1;
              if (!walk_done) begin
                strobe_target     <= walk_next;
                probe_outstanding <= 1'b1;
                meter_start       <= 1'b1;
              end else if (!span_upper && !walk_empty) begin
                span_low          <= walk_edge;
                span_upper        <= 1'b1;
                walk_started      <= 1'b0;
                strobe_target     <= guess_high;
                probe_outstanding <= 1'b1;
                meter_start       <= 1'b1;
              end else if (span_mode == SPAN_COPY) begin
                if (copy_whole || copy_fits) begin
                  // A strobe one UI earlier sees every bit one slot later, so the slip moves
                  // on a bit as a hop down does, and the frame check confirms it
                  if (copy_whole) begin
                    widest_low    <= span_low;
                    widest_high   <= walk_edge;
                    strobe_target <= 6'(({1'b0, span_low} + {1'b0, walk_edge}) >> 1);
                    aligned_code  <= 6'(({1'b0, span_low} + {1'b0, walk_edge}) >> 1);
                  end else begin
                    widest_low    <= 6'({1'b0, walk_edge} - widest_below);
                    widest_high   <= walk_edge;
                    strobe_target <= widest_centre - copy_shift;
                    aligned_code  <= widest_centre - copy_shift;
                  end
                  slip          <= slip + 3'd1;
                  if (slip == 3'd7) frame_retreat <= 1'b1;
                  hopped        <= 1'b1;
                  copy_check    <= 1'b1;
                  check_count   <= 4'd0;
                  state         <= FINE;
                  step_timer    <= 12'd0;
                  phase         <= 2'd2;
                end else begin
                  phase <= 2'd2;
                end
              end else begin
                span_taken  <= 1'b1;
                taken_empty <= walk_empty;
                taken_low   <= span_low;
                taken_high  <= walk_edge;
              end
            end
          end

          // Count ring edges over 256 cycles, for a reference or a drift check
          RING: begin
            ring_timer <= ring_timer + 9'd1;
            if (phase == 2'd0) begin
              if (ring_timer == RING_WARMUP[8:0]) begin
                ring_start <= ring_count;
                ring_timer <= 9'd0;
                phase      <= 2'd1;
              end
            end else if (ring_timer == 9'(RING_WINDOW + 1)) begin
              ring_enable <= 1'b0;
              drift_timer <= 16'd0;
              if (checking_drift && drifted) begin
                checking_drift    <= 1'b0;
                retraining        <= 1'b1;
                drift_seen        <= 1'b1;
                train_request     <= 1'b1;
                state             <= FINE;
                step_timer        <= 12'd0;
                phase             <= 2'd0;
                hopped            <= 1'b0;
                copy_check        <= 1'b0;
                index             <= {1'b0, fine_low};
                run_length        <= 7'd0;
                best_length       <= 7'd0;
              end else begin
                if (!checking_drift) begin
                  ring_reference <= ring_delta_taken;
                  if (!retraining) training_cycles <= cycle_count;
                end
                checking_drift <= 1'b0;
                retraining     <= 1'b0;
                trained        <= 1'b1;
                train_request  <= 1'b0;
                state          <= TRAINED;
              end
            end
          end

          // Carry data, check for drift now and then, and serve scan requests
          TRAINED: begin
            drift_timer <= drift_timer + 16'd1;
            // Raise the request only once the grant has been low for 32 cycles, so both dies
            // see the new rise and agree on where the preamble starts.
            if (scan_pending && !grant && grant_steady == ERROR_GUARD[5:0]) begin
              scan_pending  <= 1'b0;
              scan_done     <= 1'b0;
              scan_stop     <= 1'b0;
              train_request <= 1'b1;
              index         <= 7'd0;
              phase         <= 2'd0;
              state         <= SCAN;
            end else if (drift_timer == 16'hffff && drift_monitor) begin
              checking_drift <= 1'b1;
              step_timer     <= 12'd0;
              ring_enable    <= 1'b1;
              ring_timer     <= 9'd0;
              phase          <= 2'd0;
              state          <= RING;
            end
          end

          // Map errors over 16 strobe columns and 8 threshold rows
          SCAN: begin
            if (scan_timed_out) begin
              // Give up on the map and restore the trained codes through the drain below
              scan_stop         <= 1'b1;
              probe_outstanding <= 1'b0;
              strobe_target     <= trained_strobe;
              thr               <= trained_thr;
              start_count       <= 7'd0;
              phase             <= 2'd1;
            end else if (phase == 2'd1) begin
              // Let the last cell's words drain before errors count again
              if (!strobe_ready) begin
                start_count <= 7'd0;
              end else if (start_count != 7'd15) begin
                start_count <= start_count + 7'd1;
              end else begin
                scan_done     <= 1'b1;
                train_request <= 1'b0;
                drift_timer   <= 16'd0;
                state         <= TRAINED;
              end
            end else if (!probe_outstanding) begin
              strobe_target     <= scan_strobe_code > 13'd63 ? 6'd63 : scan_strobe_code[5:0];
              thr               <= scan_thr_code > 12'd31 ? 5'd31 : scan_thr_code[4:0];
              probe_outstanding <= 1'b1;
              meter_start       <= 1'b1;
            end else if (result_valid) begin
              probe_outstanding                       <= 1'b0;
              margin_map[{index[6:4], index[3:0], 1'b0} +: 2] <= scan_class;
              if (index[6:4] != 3'd7) begin
                index <= index + 7'd16;
              end else if (index[3:0] != 4'd15) begin
                index <= {3'd0, index[3:0] + 4'd1};
              end else begin
                strobe_target <= trained_strobe;
                thr           <= trained_thr;
                start_count   <= 7'd0;
                phase         <= 2'd1;
              end
            end
          end

          // Stay stopped after a time-out until a restart
          default: begin
            train_request <= 1'b0;
          end

        endcase
      end
    end
  end

  // Status bits
  //   0    trained
  //   3:1  step that stopped: 1 calibrate, 2 coarse, 3 threshold, 4 align,
  //        5 fine, 6 recentre, 7 ring
  //   4    forwarded clock lost
  //   5    drift retrain seen
  //   6    margin scan done, trained codes restored
  //   7    training in progress
  //   8    the stop in 3:1 came from the grant-wait limit, not the step's time-out
  //   9    the last margin scan ended at its limit, so its map is incomplete
  assign status = {
    scan_stop,
    grant_stop,
    (training_step && !checking_drift) || (state == START && clock_running),
    scan_done,
    drift_seen,
    clock_lost,
    timeout_step,
    trained
  };

endmodule
