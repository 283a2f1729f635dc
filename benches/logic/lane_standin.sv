// Bit-level lane stand-in
`timescale 1ps / 1ps

module lane_standin (
  input  logic       clk_nibble_tx,
  input  logic [3:0] tx_nibble,
  input  logic [2:0] tx_code,
  input  logic       clock_enable,
  input  logic [4:0] trim0,
  input  logic [4:0] trim1,
  input  logic [4:0] trim2,
  input  logic [4:0] trim3,
  input  logic [4:0] thr,
  input  logic [5:0] strobe,
  input  logic [2:0] cal_sel,
  input  logic       ring_enable,
  output logic [3:0] rx_nibble,
  output logic       clk_nibble_rx,
  output logic       ring
);
  localparam int UI_PS = 800;
  localparam int CODES = 64;
  localparam int MAX_CURSORS = 32;
  // Bits kept for the cursors, a power of two; bits before the first nibble read as no transition
  localparam int HISTORY = 64;
  // The serialiser puts bit 0 of a nibble on the coil this long after the clk_nibble_tx edge.
  localparam int LAUNCH_PS = 200;
  // Samples never come closer than this, so a large downward strobe step bunches them without
  // letting two clk_nibble_rx pulses overlap.
  localparam int MIN_SPACING_PS = 600;
  localparam int NIBBLE_DATA_PS = 100;
  localparam int NIBBLE_RISE_PS = 400;
  localparam int NIBBLE_FALL_PS = 2000;
  localparam int NOISE_SAMPLES = 8192;

  // Table
  integer cursor_count;
  integer threshold_step_uv;
  // Threshold at code 0; code c sits at threshold_zero_uv + c x threshold_step_uv
  integer threshold_zero_uv;
  integer trim_step_uv;
  integer sigma_uv;
  integer crosstalk_uv;
  integer offset_uv [4];
  integer delay_ps [CODES];
  integer ring_period_ps;
  integer cursor_uv [MAX_CURSORS][CODES];
  // Falling transition's response; a table without fall lines gives the negative of the rising one
  integer fall_uv [MAX_CURSORS][CODES];
  bit loaded = 0;

  // Case settings, set by the testbench before the dies leave reset
  integer frame_offset = 0;
  integer hold_latch = -1;
  integer noise_seed = 1;
  integer aggressor_seed = 2;

  // Serialiser
  integer tx_steps [HISTORY];
  bit last_bit = 0;
  integer tx_count = 0;
  longint first_bit_ps = 0;

  // Receiver state
  bit nrz = 0;
  bit held [4];
  bit [3:0] nibble = 0;
  integer nibble_bits = 0;
  integer samples = 0;
  integer strobe_code;
  integer level_uv;
  real scale;
  integer trim_effect_uv [4];
  integer noise_uv [NOISE_SAMPLES];
  integer noise_index = 1;

  // Last sample, for tests and traces
  event sampled;
  real noiseless_uv;
  real set_noise_uv;
  bit set_decision;
  bit reset_decision;

  initial begin
    rx_nibble = 4'b0;
    clk_nibble_rx = 1'b0;
    for (int i = 0; i < 4; i++) held[i] = 0;
    for (int i = 0; i < HISTORY; i++) tx_steps[i] = 0;
  end

  // Read one table in the agreed text format; a wrong or missing line gives its reason
  task automatic load(input string path, output bit ok, output string reason);
    integer handle, value, row, cursor_rows, fall_rows;
    string word, rest;
    bit seen_version, seen_codes, seen_zero, seen_sigma, seen_crosstalk, seen_offset, seen_delay, seen_ring, seen_end;
    ok = 0;
    reason = "";
    {seen_version, seen_codes, seen_zero, seen_sigma, seen_crosstalk, seen_offset, seen_delay, seen_ring, seen_end} = 0;
    threshold_step_uv = 0;
    threshold_zero_uv = 0;
    trim_step_uv = 0;
    cursor_rows = 0;
    fall_rows = 0;
    cursor_count = 0;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      reason = {"cannot open ", path};
      return;
    end

    while (!seen_end && reason == "") begin
      if ($fscanf(handle, "%s", word) != 1) reason = "no end line";
      else if (word.substr(0, 0) == "#") value = $fgets(rest, handle);
      else if (word == "end") seen_end = 1;
      else if (word == "offset_uv" || word == "delay_ps") begin
        for (int index = 0; index < (word == "delay_ps" ? CODES : 4) && reason == ""; index++) begin
          if ($fscanf(handle, "%d", value) != 1) reason = {word, " is short of values"};
          else if (word == "delay_ps") delay_ps[index] = value;
          else offset_uv[index] = value;
        end
        if (word == "delay_ps") seen_delay = 1;
        else seen_offset = 1;
      end else if (word == "cursor") begin
        if (!seen_codes || cursor_count == 0) reason = "a cursor line comes before codes and cursors";
        else if ($fscanf(handle, "%d", row) != 1 || row != cursor_rows) reason = "cursor lines out of order";
        for (int index = 0; index < CODES && reason == ""; index++) begin
          if ($fscanf(handle, "%d", value) != 1) reason = $sformatf("cursor %0d is short of values", row);
          else cursor_uv[row][index] = value;
        end
        cursor_rows++;
      end else if (word == "fall") begin
        if (cursor_count == 0 || cursor_rows != cursor_count) reason = "a fall line comes before every cursor line";
        else if ($fscanf(handle, "%d", row) != 1 || row != fall_rows) reason = "fall lines out of order";
        for (int index = 0; index < CODES && reason == ""; index++) begin
          if ($fscanf(handle, "%d", value) != 1) reason = $sformatf("fall %0d is short of values", row);
          else fall_uv[row][index] = value;
        end
        fall_rows++;
      end else if ($fscanf(handle, "%d", value) != 1) reason = {word, " has no value"};
      else if (word == "echocoil_table") begin
        if (value == 1) reason = "echocoil_table is version 1, which has no threshold_zero_uv line";
        else if (value != 2) reason = "echocoil_table is not version 2";
        seen_version = 1;
      end else if (word == "corner") ;
      else if (word == "codes") begin
        if (value != CODES) reason = "codes is not 64";
        seen_codes = 1;
      end else if (word == "cursors") begin
        if (value < 1 || value > MAX_CURSORS) reason = "cursors is out of range";
        cursor_count = value;
      end else if (word == "threshold_step_uv") threshold_step_uv = value;
      else if (word == "threshold_zero_uv") begin
        threshold_zero_uv = value;
        seen_zero = 1;
      end
      else if (word == "trim_step_uv") trim_step_uv = value;
      else if (word == "sigma_uv") begin
        sigma_uv = value;
        seen_sigma = 1;
      end else if (word == "crosstalk_uv") begin
        crosstalk_uv = value;
        seen_crosstalk = 1;
      end else if (word == "ring_period_ps") begin
        ring_period_ps = value;
        seen_ring = 1;
      end else reason = {"unknown keyword ", word};
    end
    $fclose(handle);

    if (reason != "") return;
    if (!seen_version) reason = "no echocoil_table line";
    else if (cursor_count == 0 || cursor_rows != cursor_count) reason = "cursor lines do not match cursors";
    else if (fall_rows != 0 && fall_rows != cursor_count) reason = "fall lines do not match cursors";
    else if (threshold_step_uv <= 0 || trim_step_uv <= 0) reason = "threshold or trim step missing or not positive";
    else if (!seen_zero) reason = "no threshold_zero_uv line";
    else if (!seen_sigma || sigma_uv < 0) reason = "sigma_uv missing or negative";
    else if (!seen_crosstalk || crosstalk_uv < 0) reason = "crosstalk_uv missing or negative";
    else if (!seen_offset) reason = "no offset_uv line";
    else if (!seen_delay || delay_ps[0] != 0) reason = "delay_ps missing or not 0 at code 0";
    else if (!seen_ring || ring_period_ps < 2) reason = "ring_period_ps missing or not a period";
    else begin
      if (fall_rows == 0)
        for (int k = 0; k < cursor_count; k++)
          for (int code = 0; code < CODES; code++) fall_uv[k][code] = -cursor_uv[k][code];
      ok = 1;
      noise_table();
      loaded = 1;
    end
  endtask

  // Codes in one UI from the mean strobe step
  function automatic integer ui_codes();
    return (UI_PS * (CODES - 1) + delay_ps[CODES - 1] / 2) / delay_ps[CODES - 1];
  endfunction

  // Threshold at a code
  function automatic integer threshold_uv(input integer code);
    return threshold_zero_uv + code * threshold_step_uv;
  endfunction

  // Lowest code at 20 mV or more
  function automatic integer floor_code();
    if (threshold_zero_uv >= 20000) return 0;
    return (20000 - threshold_zero_uv + threshold_step_uv - 1) / threshold_step_uv;
  endfunction

  // Largest (or smallest) noiseless input at one code over every bit pattern the cursors reach, with
  // the bit after the transition of cursor fixed_cursor held at fixed_bit and the bit before it at
  // fixed_before (-1 leaves it free). Rising and falling transitions alternate, so the pattern is
  // walked bit by bit from the oldest cursor, keeping the best sum for each level of the line.
  function automatic real extreme_input(input integer code, input real scale, input integer fixed_cursor,
                                        input integer fixed_bit, input integer fixed_before, input bit largest);
    real best [2], next [2], candidate, step_uv;
    bit valid [2], next_valid [2];
    for (int level = 0; level < 2; level++) begin
      best[level] = 0.0;
      valid[level] = cursor_count != fixed_cursor + 1 || fixed_before < 0 || fixed_before == level;
    end
    for (int k = cursor_count - 1; k >= 0; k--) begin
      for (int level = 0; level < 2; level++) begin
        next_valid[level] = 0;
        next[level] = 0.0;
        for (int earlier = 0; earlier < 2; earlier++) begin
          if (!valid[earlier]) continue;
          step_uv = level > earlier ? cursor_uv[k][code] : (level < earlier ? fall_uv[k][code] : 0);
          candidate = best[earlier] + step_uv * scale;
          if (!next_valid[level] || (largest ? candidate > next[level] : candidate < next[level])) begin
            next[level] = candidate;
            next_valid[level] = 1;
          end
        end
        if (k == fixed_cursor && level != fixed_bit) next_valid[level] = 0;
        if (k == fixed_cursor + 1 && fixed_before >= 0 && level != fixed_before) next_valid[level] = 0;
      end
      for (int level = 0; level < 2; level++) begin
        best[level] = next[level];
        valid[level] = next_valid[level];
      end
    end
    if (valid[0] && valid[1]) return largest ? (best[0] > best[1] ? best[0] : best[1])
                                             : (best[0] < best[1] ? best[0] : best[1]);
    return valid[0] ? best[0] : best[1];
  endfunction

  // Noiseless eye of one code at a threshold, with the crosstalk at its worst. The set comparator must
  // see a rising lobe above the threshold and stay below it while the line is low; the reset
  // comparator the same for a falling lobe. Each side's lobe is its largest cursor at the code.
  function automatic real eye_margin(input integer code, input integer thr_code, input real scale);
    real level, worst, lobe, quiet;
    integer set_cursor, reset_cursor;
    level = threshold_uv(thr_code);
    set_cursor = 0;
    reset_cursor = 0;
    for (int k = 1; k < cursor_count; k++) begin
      if (cursor_uv[k][code] > cursor_uv[set_cursor][code]) set_cursor = k;
      if (fall_uv[k][code] < fall_uv[reset_cursor][code]) reset_cursor = k;
    end

    // Judge the set side
    lobe = extreme_input(code, scale, set_cursor, 1, 0, 0) - crosstalk_uv - level;
    quiet = level - extreme_input(code, scale, set_cursor, 0, -1, 1) - crosstalk_uv;
    worst = lobe < quiet ? lobe : quiet;

    // Judge the reset side on the negated input
    lobe = -extreme_input(code, scale, reset_cursor, 0, 1, 1) - crosstalk_uv - level;
    quiet = level + extreme_input(code, scale, reset_cursor, 1, -1, 0) - crosstalk_uv;
    if (lobe < worst) worst = lobe;
    if (quiet < worst) worst = quiet;
    return worst;
  endfunction

  // Centre of the open run of codes nearest a given code, -1 when no code is open
  task automatic eye_centre(input integer thr_code, input integer near, input real scale,
                            output real centre, output integer width);
    integer first, best_first, best_last;
    real best_distance, middle;
    centre = -1.0;
    width = 0;
    best_distance = 1.0e9;
    first = -1;
    for (int code = 0; code <= CODES; code++) begin
      if (code < CODES && eye_margin(code, thr_code, scale) > 0.0) begin
        if (first < 0) first = code;
      end else if (first >= 0) begin
        middle = (first + code - 1) / 2.0;
        if ((middle - near) * (middle - near) < best_distance) begin
          best_distance = (middle - near) * (middle - near);
          centre = middle;
          width = code - first;
        end
        first = -1;
      end
    end
  endtask

  // Codes as integers, unknown read as zero
  always @* begin
    strobe_code = $isunknown(strobe) ? 0 : int'(strobe);
    level_uv = threshold_zero_uv + ($isunknown(thr) ? 0 : int'(thr) * threshold_step_uv);
    scale = $isunknown(tx_code) ? 0.0 : tx_code / 7.0;
    trim_effect_uv[0] = $isunknown(trim0) ? 0 : (trim0[4] ? -1 : 1) * int'(trim0[3:0]) * trim_step_uv;
    trim_effect_uv[1] = $isunknown(trim1) ? 0 : (trim1[4] ? -1 : 1) * int'(trim1[3:0]) * trim_step_uv;
    trim_effect_uv[2] = $isunknown(trim2) ? 0 : (trim2[4] ? -1 : 1) * int'(trim2[3:0]) * trim_step_uv;
    trim_effect_uv[3] = $isunknown(trim3) ? 0 : (trim3[4] ? -1 : 1) * int'(trim3[3:0]) * trim_step_uv;
  end

  // Fill the noise table once the sigma is known
  task noise_table();
    integer seed;
    seed = noise_seed;
    for (int i = 0; i < NOISE_SAMPLES; i++) noise_uv[i] = $dist_normal(seed, 0, sigma_uv);
  endtask

  // Run strobe_ring at the table's period while it is enabled
  initial ring = 1'b0;
  always begin
    if (ring_enable === 1'b1 && loaded) begin
      #(ring_period_ps / 2) ring = 1'b1;
      #(ring_period_ps - ring_period_ps / 2) ring = 1'b0;
    end else begin
      ring = 1'b0;
      @(ring_enable or loaded);
    end
  end

  // Serialise each nibble, bit 0 first, and keep each bit's transition
  always @(posedge clk_nibble_tx) begin
    if (tx_count == 0) first_bit_ps = $time + LAUNCH_PS;
    for (int j = 0; j < 4; j++) begin
      tx_steps[(tx_count + j) & (HISTORY - 1)] = int'(tx_nibble[j] === 1'b1) - int'(last_bit);
      last_bit = (tx_nibble[j] === 1'b1);
    end
    tx_count += 4;
  end

  // Strobe each UI, decide, latch and deserialise
  initial begin : receive
    longint target, last_sample;
    integer code, set_index, reset_index, bit_index, draw, step;
    real input_uv, set_uv, reset_uv;
    bit out_bit;

    wait (tx_count > 0);
    last_sample = 0;
    forever begin
      target = first_bit_ps + samples * UI_PS + delay_ps[strobe_code];
      if (target < last_sample + MIN_SPACING_PS) target = last_sample + MIN_SPACING_PS;
      if (target > $time) #(target - $time);
      last_sample = $time;

      if (clock_enable === 1'b1 && loaded) begin
        code = strobe_code;
        set_index = samples[0] ? 2 : 0;
        reset_index = samples[0] ? 3 : 1;

        // Superpose the transitions through the cursors
        input_uv = 0.0;
        bit_index = samples - frame_offset;
        for (int k = 0; k < cursor_count; k++) begin
          step = tx_steps[(bit_index - k) & (HISTORY - 1)];
          if (step > 0) input_uv += cursor_uv[k][code];
          else if (step < 0) input_uv += fall_uv[k][code];
        end
        input_uv = input_uv * scale;

        // Add both aggressors and the noise
        draw = $random(aggressor_seed);
        input_uv += ((draw & 3) == 0 ? -1 : ((draw & 3) == 3 ? 1 : 0)) * crosstalk_uv / 2.0;
        input_uv += (((draw >> 2) & 3) == 0 ? -1 : (((draw >> 2) & 3) == 3 ? 1 : 0)) * crosstalk_uv / 2.0;
        noise_index = (noise_index * 1103515245 + 12345) & 32'h7fffffff;
        set_uv = input_uv + noise_uv[(noise_index >> 8) % NOISE_SAMPLES];
        noise_index = (noise_index * 1103515245 + 12345) & 32'h7fffffff;
        reset_uv = -input_uv + noise_uv[(noise_index >> 8) % NOISE_SAMPLES];
        noiseless_uv = input_uv;
        set_noise_uv = set_uv - input_uv;

        set_decision = set_uv + offset_uv[set_index] + trim_effect_uv[set_index] - level_uv > 0.0;
        reset_decision = reset_uv + offset_uv[reset_index] + trim_effect_uv[reset_index] - level_uv > 0.0;
        held[set_index] = set_decision;
        held[reset_index] = reset_decision;

        if (set_decision && !reset_decision) nrz = 1;
        else if (reset_decision && !set_decision) nrz = 0;
        if (hold_latch >= 0) nrz = hold_latch[0];

        out_bit = (cal_sel[2] === 1'b1) ? held[cal_sel[1:0]] : nrz;
        nibble[nibble_bits] = out_bit;
        nibble_bits++;
        if (nibble_bits == 4) begin
          rx_nibble <= #(NIBBLE_DATA_PS) nibble;
          clk_nibble_rx <= #(NIBBLE_RISE_PS) 1'b1;
          clk_nibble_rx <= #(NIBBLE_FALL_PS) 1'b0;
          nibble_bits = 0;
        end
        -> sampled;
      end
      samples++;
    end
  end
endmodule
