// Lane logic testbench
`timescale 1ps / 1ps

module logic_tb;
  localparam int HALF_NIBBLE_PS = 1600;
  localparam int WORD_PS = 6400;
  localparam int HISTORY = 1024;
  localparam int CHUNK = 256;
  localparam int MAX_LATENCY = 15;

  // Training budget of 50 us in word cycles, and the cycle limit of a wait for training, about twice it
  localparam int TRAIN_BUDGET = 7812;
  localparam int TRAIN_LIMIT = 16000;
  localparam int SCAN_LIMIT = 200000;
  // The sequencer's own limits on a wait for the grant and on a margin scan
  localparam int GRANT_WAIT_CYCLES = 2048;
  localparam int SCAN_STOP_CYCLES = 8192;
  localparam int FLAG_LIMIT = 2000;
  localparam int WATCHDOG_CYCLES = 600000;
  // Receive die released this long after the transmit die, once its clock lane is enabled
  localparam int TX_LEAD_CYCLES = 160;
  localparam int LATE_CLOCK_CYCLES = 10000;
  localparam int RESET_CYCLES = 64;
  localparam int DRIFT_CHECK_CYCLES = 65536;
  // The sequencer counts ring edges over 256 word cycles
  localparam real RING_WINDOW_PS = 256.0 * WORD_PS;
  localparam int DRIFT_RUN_WORDS = 4096;

  // Registers
  localparam logic [6:0] CONTROL = 7'h00;
  localparam logic [6:0] TX_CODE = 7'h02;
  localparam logic [6:0] THR_FLOOR = 7'h04;
  localparam logic [6:0] UI_CODES = 7'h05;
  localparam logic [6:0] STROBE = 7'h06;
  localparam logic [6:0] THR = 7'h07;
  localparam logic [6:0] TRIM0 = 7'h08;
  localparam logic [6:0] SLIP = 7'h0C;
  localparam logic [6:0] ERRORS = 7'h0D;
  localparam logic [6:0] SCAN_STROBE_START = 7'h0E;
  localparam logic [6:0] SCAN_STROBE_STRIDE = 7'h0F;
  localparam logic [6:0] SCAN_THR_START = 7'h10;
  localparam logic [6:0] SCAN_THR_STRIDE = 7'h11;
  localparam logic [6:0] CYCLES_LOW = 7'h12;
  localparam logic [6:0] CYCLES_HIGH = 7'h13;
  localparam logic [6:0] STATUS_HIGH = 7'h14;
  localparam logic [6:0] DRIFT_LIMIT = 7'h15;
  localparam logic [6:0] DRIFT_MONITOR = 7'h16;
  localparam logic [6:0] MAP = 7'h20;

  localparam int TRAINED = 1;
  localparam int TIMED_OUT = 2;
  localparam int NO_OUTCOME = 0;

  // Clocks of both dies
  logic clk_word_tx = 0;
  logic clk_nibble_tx = 0;
  logic clk_word_rx = 0;
  logic clk_nibble_rx_own = 0;
  integer rx_phase_ps = 0;
  integer rx_shift_ps = 0;

  // Transmitting die
  logic       tx_rst_n;
  logic [7:0] tx_word = 0;
  logic [3:0] tx_nibble;
  logic [2:0] tx_code;
  logic [1:0] tx_width;
  logic       clock_enable;
  logic       tx_grant = 0;
  logic [6:0] tx_addr = 0;
  logic [7:0] tx_wdata = 0;
  logic       tx_write = 0;
  logic [7:0] tx_rdata;
  logic [9:0] tx_status;
  logic [7:0] tx_rx_word;
  logic       tx_rx_valid;
  logic [4:0] tx_trim0, tx_trim1, tx_trim2, tx_trim3, tx_thr;
  logic [5:0] tx_strobe;
  logic [63:1] tx_strobe_on;
  logic [2:0] tx_cal_sel;
  logic       tx_train_request, tx_ring_enable;

  // Receiving die
  logic       rx_rst_n;
  logic [3:0] rx_nibble;
  logic       clk_nibble_rx;
  logic [7:0] rx_word;
  logic       rx_valid;
  logic [4:0] trim0, trim1, trim2, trim3, thr;
  logic [5:0] strobe;
  logic [63:1] strobe_on;
  logic [2:0] cal_sel;
  logic       train_request;
  logic       rx_grant = 0;
  logic       ring_enable;
  logic       ring;
  logic [9:0] status;
  logic [6:0] rx_addr = 0;
  logic [7:0] rx_wdata = 0;
  logic       rx_write = 0;
  logic [7:0] rx_rdata;
  logic [3:0] rx_tx_nibble;
  logic [2:0] rx_tx_code;
  logic [1:0] rx_tx_width;
  logic       rx_clock_enable;

  lane_logic tx_die (
    .clk_word(clk_word_tx), .clk_nibble_tx(clk_nibble_tx), .clk_nibble_rx(1'b0), .rst_n(tx_rst_n),
    .tx_word(tx_word), .tx_nibble(tx_nibble), .tx_code(tx_code), .tx_width(tx_width),
    .rx_nibble(4'b0), .rx_word(tx_rx_word), .rx_valid(tx_rx_valid),
    .trim0(tx_trim0), .trim1(tx_trim1), .trim2(tx_trim2), .trim3(tx_trim3), .thr(tx_thr),
    .strobe(tx_strobe), .strobe_on(tx_strobe_on), .cal_sel(tx_cal_sel), .train_request(tx_train_request), .train_grant(tx_grant),
    .ring_enable(tx_ring_enable), .ring(1'b0), .status(tx_status), .clock_enable(clock_enable),
    .reg_addr(tx_addr), .reg_wdata(tx_wdata), .reg_write(tx_write), .reg_rdata(tx_rdata)
  );

  lane_logic rx_die (
    .clk_word(clk_word_rx), .clk_nibble_tx(clk_nibble_rx_own), .clk_nibble_rx(clk_nibble_rx), .rst_n(rx_rst_n),
    .tx_word(8'h00), .tx_nibble(rx_tx_nibble), .tx_code(rx_tx_code), .tx_width(rx_tx_width),
    .rx_nibble(rx_nibble), .rx_word(rx_word), .rx_valid(rx_valid),
    .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .thr(thr),
    .strobe(strobe), .strobe_on(strobe_on), .cal_sel(cal_sel), .train_request(train_request), .train_grant(rx_grant),
    .ring_enable(ring_enable), .ring(ring), .status(status), .clock_enable(rx_clock_enable),
    .reg_addr(rx_addr), .reg_wdata(rx_wdata), .reg_write(rx_write), .reg_rdata(rx_rdata)
  );

  lane_standin lane (
    .clk_nibble_tx(clk_nibble_tx), .tx_nibble(tx_nibble), .tx_code(tx_code), .clock_enable(clock_enable),
    .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .thr(thr), .strobe(strobe),
    .cal_sel(cal_sel), .ring_enable(ring_enable), .rx_nibble(rx_nibble), .clk_nibble_rx(clk_nibble_rx), .ring(ring)
  );

  // Transmitting die's word and nibble clocks from one source
  initial begin
    forever begin
      #(HALF_NIBBLE_PS);
      clk_nibble_tx = 1;
      clk_word_tx = ~clk_word_tx;
      #(HALF_NIBBLE_PS);
      clk_nibble_tx = 0;
    end
  end

  // Receiving die's clocks; a shift stretches one low phase while both dies are in reset
  initial begin
    #(HALF_NIBBLE_PS / 2);
    forever begin
      #(HALF_NIBBLE_PS);
      clk_nibble_rx_own = 1;
      clk_word_rx = ~clk_word_rx;
      #(HALF_NIBBLE_PS);
      clk_nibble_rx_own = 0;
      if (!clk_word_rx && rx_shift_ps > 0) begin
        #(rx_shift_ps);
        rx_shift_ps = 0;
      end
    end
  end

  // Training request through the user's control path, which a case can block
  logic [2:0] request_path = 0;
  logic [1:0] grant_sync = 0;
  bit grant_blocked = 0;
  always @(posedge clk_word_rx) begin
    request_path <= {request_path[1:0], train_request === 1'b1};
    rx_grant <= request_path[2] && !grant_blocked;
  end
  always @(posedge clk_word_tx) begin
    grant_sync <= {grant_sync[0], rx_grant};
    tx_grant <= grant_sync[1];
  end

  // Payload of PRBS7 words, bit 0 first, with its history
  logic [6:0] payload_state = 7'h7F;
  logic [7:0] sent [HISTORY];
  integer sent_count = 0;
  always @(negedge clk_word_tx) begin
    logic [7:0] word;
    for (int j = 0; j < 8; j++) begin
      word[j] = payload_state[6] ^ payload_state[5];
      payload_state = {payload_state[5:0], word[j]};
    end
    tx_word <= word;
    sent[sent_count % HISTORY] = word;
    sent_count++;
  end

  integer tx_cycles = 0;
  always @(posedge clk_word_tx) tx_cycles++;

  // Received words
  logic [7:0] received [HISTORY];
  integer received_sent [HISTORY];
  integer received_count = 0;
  integer rx_cycles = 0;
  always @(negedge clk_word_rx) begin
    rx_cycles++;
    if (rx_valid === 1'b1) begin
      received[received_count % HISTORY] = rx_word;
      received_sent[received_count % HISTORY] = sent_count;
      received_count++;
    end
  end

  // Register bus of each die
  task tx_write_register(input logic [6:0] address, input logic [7:0] data);
    @(negedge clk_word_tx);
    tx_addr = address;
    tx_wdata = data;
    tx_write = 1;
    @(negedge clk_word_tx);
    tx_write = 0;
  endtask

  task rx_write_register(input logic [6:0] address, input logic [7:0] data);
    @(negedge clk_word_rx);
    rx_addr = address;
    rx_wdata = data;
    rx_write = 1;
    @(negedge clk_word_rx);
    rx_write = 0;
  endtask

  task tx_read_register(input logic [6:0] address, output logic [7:0] data);
    @(negedge clk_word_tx);
    tx_addr = address;
    #1;
    data = tx_rdata;
  endtask

  task rx_read_register(input logic [6:0] address, output logic [7:0] data);
    @(negedge clk_word_rx);
    rx_addr = address;
    #1;
    data = rx_rdata;
  endtask

  // Case state
  string case_name;
  string table_path;
  string slow_table_path;
  string slow_late_table_path;
  string slow_model_table_path;
  string fast_offset_table_path;
  string fast_table_path;
  string cases_path;
  string records_path;
  string train_table_path;
  string run_table_path;
  string registers_path;
  integer seed = 1;
  integer floor_code;
  integer ui_codes;
  bit verdict_given = 0;
  integer rx_release_cycle = 0;
  realtime rx_release_time = 0;

  // Longest training from reset, restart or a lost clock that the case saw, read from registers 0x12
  // and 0x13. Every verdict of a case that trained ends with it.
  integer longest_training = 0;

  function string training_text();
    if (longest_training == 0) return "";
    return $sformatf(", longest training %0.1f us (%0d cycles)", longest_training * WORD_PS / 1.0e6,
                     longest_training);
  endfunction

  task pass(input string details);
    $display("case %s PASS %s%s", case_name, details, training_text());
    verdict_given = 1;
  endtask

  task miss(input string reason);
    $display("case %s MISS %s%s", case_name, reason, training_text());
    verdict_given = 1;
  endtask

  task load_table(input string path);
    bit ok;
    string reason;
    lane.noise_seed = seed;
    lane.aggressor_seed = seed + 7919;
    lane.load(path, ok, reason);
    if (!ok) begin
      $display("logic_tb: table %s unusable: %s", path, reason);
      $finish;
    end
    floor_code = lane.floor_code();
    ui_codes = lane.ui_codes();
    $display("logic_tb: table %s, threshold floor code %0d, %0d codes a UI", path, floor_code, ui_codes);
  endtask

  // Write a register and read it back; a die releases its reset a few cycles after rst_n rises
  task tx_set_register(input logic [6:0] address, input logic [7:0] data);
    logic [7:0] readback;
    repeat (4) @(posedge clk_word_tx);
    tx_write_register(address, data);
    tx_read_register(address, readback);
    if (readback !== data) begin
      $display("logic_tb: transmitting die register 0x%02h reads 0x%02h after writing 0x%02h", address, readback, data);
      $finish;
    end
  endtask

  task rx_set_register(input logic [6:0] address, input logic [7:0] data);
    logic [7:0] readback;
    repeat (4) @(posedge clk_word_rx);
    rx_write_register(address, data);
    rx_read_register(address, readback);
    if (readback !== data) begin
      $display("logic_tb: receiving die register 0x%02h reads 0x%02h after writing 0x%02h", address, readback, data);
      $finish;
    end
  endtask

  // Write the receive die's training registers from the table
  task rx_table_registers();
    rx_set_register(THR_FLOOR, floor_code[7:0]);
    rx_set_register(UI_CODES, ui_codes[7:0]);
  endtask

  // Wait for the receive die to end training, by cycle count
  task wait_outcome(input integer limit, output integer outcome, output integer waited);
    outcome = NO_OUTCOME;
    for (waited = 0; waited < limit; waited++) begin
      @(posedge clk_word_rx);
      #1;
      if (status[3:1] !== 3'd0 && !$isunknown(status[3:1])) begin
        outcome = TIMED_OUT;
        return;
      end
      if (status[0] === 1'b1 && status[7] === 1'b0) begin
        outcome = TRAINED;
        return;
      end
    end
  endtask

  // Wait for a status bit to read a value, by cycle count
  task wait_status(input integer index, input logic value, input integer limit, output bit seen);
    seen = 0;
    for (int cycle = 0; cycle < limit && !seen; cycle++) begin
      @(posedge clk_word_rx);
      #1;
      if (status[index] === value) seen = 1;
    end
  endtask

  // Start every bring-up at the same phase of the bit stream and the deserialiser, so the
  // receive die's nibble pairing repeats and only the case's own offsets move the word framing.
  task align_start();
    integer remaining;
    repeat (8) @(posedge clk_word_tx);
    @(negedge clk_word_tx);
    remaining = (64 - tx_cycles % 64) % 64;
    repeat (remaining) @(posedge clk_word_tx);
    lane.nibble_bits = 0;
  endtask

  // Reset both dies and bring the link up, the transmitting die first
  task bring_up(input integer tx_code_value, input integer tx_late_cycles, output integer outcome,
                output integer waited);
    tx_rst_n = 0;
    rx_rst_n = 0;
    lane.hold_latch = -1;
    align_start();
    if (tx_late_cycles == 0) begin
      @(negedge clk_word_tx);
      tx_rst_n = 1;
      if (tx_code_value != 7) tx_set_register(TX_CODE, tx_code_value[7:0]);
      repeat (TX_LEAD_CYCLES) @(posedge clk_word_tx);
    end
    @(negedge clk_word_rx);
    rx_rst_n = 1;
    rx_release_cycle = rx_cycles;
    rx_release_time = $realtime;
    rx_table_registers();
    if (tx_late_cycles > 0) begin
      repeat (tx_late_cycles) @(posedge clk_word_tx);
      @(negedge clk_word_tx);
      tx_rst_n = 1;
    end
    wait_outcome(TRAIN_LIMIT, outcome, waited);
  endtask

  // Name the stop and the flags in a status word
  function string status_text(input logic [9:0] value);
    string text;
    case (value[3:1])
      3'd0:    text = "no stop";
      3'd1:    text = "stopped in calibrate";
      3'd2:    text = "stopped in coarse";
      3'd3:    text = "stopped in threshold";
      3'd4:    text = "stopped in align";
      3'd5:    text = "stopped in fine";
      3'd6:    text = "stopped in recentre";
      default: text = "stopped in ring";
    endcase
    if (value[3:1] != 3'd0) text = {text, value[8] ? " at the grant-wait limit" : " at its time-out"};
    if (value[0]) text = {text, ", trained"};
    if (value[4]) text = {text, ", clock lost"};
    if (value[5]) text = {text, ", drift retrain seen"};
    if (value[6]) text = {text, ", scan done"};
    if (value[9]) text = {text, " at the scan limit"};
    if (value[7]) text = {text, ", training"};
    return $sformatf("status 0x%03h, %s", value, text);
  endfunction

  function string outcome_text(input integer outcome, input integer waited);
    if (outcome == TRAINED) return $sformatf("trained after %0d cycles", waited);
    if (outcome == TIMED_OUT)
      return $sformatf("time-out of step %0d (%s) after %0d cycles", status[3:1], status_text(status), waited);
    return $sformatf("no outcome within %0d cycles (%s)", waited, status_text(status));
  endfunction

  // Trained codes and the true eye centre of the table at the trained threshold
  integer trained_strobe, trained_thr, trained_slip, trained_cycles;
  integer trained_trim [4];
  real eye_centre;
  integer eye_width;

  task read_trained();
    logic [7:0] value, high;
    rx_read_register(STROBE, value);
    trained_strobe = value;
    rx_read_register(THR, value);
    trained_thr = value;
    for (int i = 0; i < 4; i++) begin
      rx_read_register(TRIM0 + i, value);
      trained_trim[i] = value;
    end
    rx_read_register(SLIP, value);
    trained_slip = value;
    rx_read_register(CYCLES_LOW, value);
    rx_read_register(CYCLES_HIGH, high);
    trained_cycles = {high, value};
  endtask

  // Judge the trained strobe against the nearest eye centre, within 0.1 UI and at least 2 codes
  task judge_centre(input real scale, output bit ok, output string text);
    real tolerance, distance;
    read_trained();
    lane.eye_centre(trained_thr, trained_strobe, scale, eye_centre, eye_width);
    tolerance = ui_codes / 10.0;
    if (tolerance < 2.0) tolerance = 2.0;
    distance = trained_strobe - eye_centre;
    if (distance < 0) distance = -distance;
    ok = eye_centre >= 0.0 && distance <= tolerance;
    if (trained_cycles > longest_training) longest_training = trained_cycles;
    text = $sformatf("strobe %0d, eye centre %0.1f over %0d codes, thr %0d, slip %0d, %0d cycles (%0.1f us)",
                     trained_strobe, eye_centre, eye_width, trained_thr, trained_slip, trained_cycles,
                     trained_cycles * WORD_PS / 1.0e6);
    if (eye_centre < 0.0) text = {text, ", the table has no eye at this threshold"};
  endtask

  // Compare received words with those sent and return the latency of the closest match. A PRBS7
  // word stream framed k bits off equals itself 16 k words later (8 x 16 = 128 = 1 modulo 127), so
  // a framing error shows only as a latency of 16 words or more.
  task check_words(input integer count, output integer mismatches, output integer latency);
    integer start, best, errors, first_sent, last_sent, limit;
    start = received_count;
    limit = 2 * count + 200;
    latency = -1;
    while (received_count < start + count && limit > 0) begin
      @(posedge clk_word_rx);
      limit--;
    end
    if (received_count < start + count) begin
      mismatches = -1;
      return;
    end
    best = count + 1;
    last_sent = sent_count - count;
    first_sent = sent_count > HISTORY ? sent_count - HISTORY + 1 : 0;
    for (int position = last_sent; position >= first_sent && best > 0; position--) begin
      errors = 0;
      for (int i = 0; i < count && errors < best; i++)
        if (sent[(position + i) % HISTORY] !== received[(start + i) % HISTORY]) errors++;
      if (errors < best) begin
        best = errors;
        latency = received_sent[start % HISTORY] - position;
      end
    end
    mismatches = best;
  endtask

  // Carry payload words and count the checker's errors over them
  task check_link(input integer words, output bit ok, output string text);
    integer mismatches, total, chunks, latency, worst_latency;
    logic [7:0] errors_before, errors_after;
    repeat (64) @(posedge clk_word_rx);
    rx_read_register(ERRORS, errors_before);
    total = 0;
    worst_latency = 0;
    chunks = (words + CHUNK - 1) / CHUNK;
    for (int chunk = 0; chunk < chunks; chunk++) begin
      check_words(CHUNK, mismatches, latency);
      if (mismatches < 0) begin
        ok = 0;
        text = $sformatf("rx_valid missing (%0d words received)", received_count);
        return;
      end
      total += mismatches;
      if (latency < 0) latency = MAX_LATENCY + 1;
      if (latency > worst_latency) worst_latency = latency;
    end
    rx_read_register(ERRORS, errors_after);
    ok = total == 0 && worst_latency <= MAX_LATENCY && errors_after == errors_before && errors_after != 8'd255;
    text = $sformatf("%0d of %0d words differ from tx_word, latency %0d words, checker errors %0d then %0d", total,
                     chunks * CHUNK, worst_latency, errors_before, errors_after);
    if (worst_latency > MAX_LATENCY) text = {text, ", so rx_word is tx_word shifted by bits"};
  endtask

  // Bring up and check one link; used by every case that must end trained and clean
  task trained_link(input integer words, output bit ok, output string text);
    integer outcome, waited;
    bit centre_ok, link_ok;
    string centre_text, link_text;
    bring_up(7, 0, outcome, waited);
    if (outcome != TRAINED) begin
      ok = 0;
      text = outcome_text(outcome, waited);
      return;
    end
    judge_centre(1.0, centre_ok, centre_text);
    check_link(words, link_ok, link_text);
    ok = centre_ok && link_ok;
    text = {centre_text, ", ", link_text};
  endtask

  // Trace the sequencer's step and codes during bring-up, a row at each change
  integer trace_handle = 0;
  logic [3:0] traced_step;
  logic [5:0] traced_strobe;
  logic [4:0] traced_thr;
  logic [19:0] traced_trims;

  function automatic integer trim_value(input logic [4:0] code);
    return code[4] ? -int'(code[3:0]) : int'(code[3:0]);
  endfunction

  always @(posedge clk_word_rx) begin
    #1;
    if (trace_handle != 0 && rx_rst_n === 1'b1 &&
        ({rx_die.sequencer.state, strobe, thr, trim3, trim2, trim1, trim0} !==
         {traced_step, traced_strobe, traced_thr, traced_trims})) begin
      $fdisplay(trace_handle, "%0.4f,%0d,%0d,%0d,%0d,%0d,%0d,%0d", ($realtime - rx_release_time) / 1.0e6,
                rx_die.sequencer.state, strobe, thr, trim_value(trim0), trim_value(trim1), trim_value(trim2),
                trim_value(trim3));
      {traced_step, traced_strobe, traced_thr, traced_trims} = {rx_die.sequencer.state, strobe, thr, trim3, trim2,
                                                               trim1, trim0};
    end
  end

  // Open a record in the run folder
  task open_record(input string name, output integer handle);
    handle = 0;
    if (records_path == "") return;
    handle = $fopen({records_path, "/", name}, "w");
    if (handle == 0) $display("logic_tb: cannot write %s/%s", records_path, name);
  endtask

  // Cases
  task case_bringup();
    bit ok;
    string text;
    open_record("training_trace.csv", trace_handle);
    if (trace_handle != 0) $fdisplay(trace_handle, "time_us,step,strobe,thr,trim0,trim1,trim2,trim3");
    {traced_step, traced_strobe, traced_thr, traced_trims} = 'x;
    trained_link(2048, ok, text);
    if (trace_handle != 0) $fclose(trace_handle);
    trace_handle = 0;
    if (ok) pass(text);
    else miss(text);
  endtask

  // Offset calibration at the fast corner, where strobe code 0 lies inside the eye, on several
  // noise seeds. Calibration runs at threshold code 0, so each comparator's offset and trim less
  // the threshold at code 0 (its flip point there, which the offset bench measures) must end
  // within the 10 mV limit.
  localparam int OFFSET_SEEDS = 8;
  localparam int RESIDUAL_LIMIT_UV = 10000;

  task case_fast_offsets();
    bit ok, all_ok;
    string text, failures, residuals;
    integer residual, worst, magnitude;
    all_ok = 1;
    failures = "";
    residuals = "";
    worst = 0;
    for (int run = 0; run < OFFSET_SEEDS; run++) begin
      tx_rst_n = 0;
      rx_rst_n = 0;
      seed = run + 1;
      load_table(fast_offset_table_path);
      trained_link(512, ok, text);
      $display("logic_tb: seed %0d: %s", seed, text);
      if (!ok) begin
        all_ok = 0;
        failures = {failures, $sformatf(" seed %0d: %s;", seed, text)};
        continue;
      end

      // Add each trim to its comparator's offset and take off the threshold at code 0
      for (int i = 0; i < 4; i++) begin
        magnitude = trained_trim[i] % 16;
        residual = lane.offset_uv[i] + (trained_trim[i] >= 16 ? -magnitude : magnitude) * lane.trim_step_uv
                   - lane.threshold_zero_uv;
        residuals = {residuals, $sformatf(" %0d", residual)};
        if (residual < 0) residual = -residual;
        if (residual > worst) worst = residual;
        if (residual > RESIDUAL_LIMIT_UV) begin
          all_ok = 0;
          failures = {failures, $sformatf(" seed %0d comparator %0d: trim 0x%02h leaves %0d uV;", seed, i,
                                          trained_trim[i][7:0], residual)};
        end
      end
      residuals = {residuals, ";"};
    end
    if (all_ok) pass($sformatf("%0d seeds trained, worst residual offset %0d uV, residuals (uV)%s", OFFSET_SEEDS,
                               worst, residuals));
    else miss(failures);
  endtask

  task case_weak_code();
    integer outcome, waited;
    bring_up(1, 0, outcome, waited);
    if (outcome == TIMED_OUT && status[3:1] == 3'd3 && status[0] === 1'b0)
      pass($sformatf("threshold step flagged at tx_code 1: %s", outcome_text(outcome, waited)));
    else if (outcome == TRAINED)
      miss($sformatf("trained at tx_code 1 after %0d cycles", waited));
    else if (outcome == TIMED_OUT)
      miss($sformatf("flagged the wrong step: %s", outcome_text(outcome, waited)));
    else
      miss(outcome_text(outcome, waited));
  endtask

  integer saved_trim [4];
  logic [1:0] map_cell [16][8];

  task case_margin_scan();
    bit ok, seen;
    string text, failures;
    integer strobe_start, thr_start, column, row, code, level, expected_clean, expected_dirty, wrong;
    integer saved_strobe, saved_thr, scan_cycles, handle;
    logic [7:0] value;
    real margin, reach, size;

    trained_link(512, ok, text);
    if (!ok) begin
      miss({"bring-up: ", text});
      return;
    end
    saved_strobe = trained_strobe;
    saved_thr = trained_thr;
    for (int i = 0; i < 4; i++) saved_trim[i] = trained_trim[i];

    // Place the trained point on a cell, stride 2 in both directions
    strobe_start = saved_strobe >= 16 ? saved_strobe - 16 : saved_strobe % 2;
    thr_start = saved_thr >= 8 ? saved_thr - 8 : saved_thr % 2;
    rx_set_register(SCAN_STROBE_START, strobe_start[7:0]);
    rx_set_register(SCAN_STROBE_STRIDE, 8'd2);
    rx_set_register(SCAN_THR_START, thr_start[7:0]);
    rx_set_register(SCAN_THR_STRIDE, 8'd2);
    rx_write_register(CONTROL, 8'h01);
    scan_cycles = rx_cycles;
    wait_status(6, 1'b1, SCAN_LIMIT, seen);
    scan_cycles = rx_cycles - scan_cycles;
    if (!seen) begin
      miss($sformatf("scan not done within %0d cycles (%s)", SCAN_LIMIT, status_text(status)));
      return;
    end
    if (status[9] !== 1'b0) begin
      miss($sformatf("scan ended at its limit after %0d cycles (%s)", scan_cycles, status_text(status)));
      return;
    end

    // Read the map
    for (int index = 0; index < 128; index++) begin
      if (index % 4 == 0) rx_read_register(MAP + index / 4, value);
      map_cell[index % 16][index / 16] = value[2 * (index % 4) +: 2];
    end
    for (row = 0; row < 8; row++) begin
      text = "";
      for (column = 0; column < 16; column++) text = {text, $sformatf("%0d", map_cell[column][row])};
      $display("logic_tb: map row %0d (thr %0d) %s", row, thr_start + 2 * row, text);
    end

    // Record the map with the codes that the sequencer scanned
    open_record("margin_scan.csv", handle);
    if (handle != 0) begin
      $fdisplay(handle, "# trained strobe %0d thr %0d", saved_strobe, saved_thr);
      $fdisplay(handle, "strobe_code,thr_code,error_class");
      for (row = 0; row < 8; row++)
        for (column = 0; column < 16; column++)
          $fdisplay(handle, "%0d,%0d,%0d", strobe_start + 2 * column > 63 ? 63 : strobe_start + 2 * column,
                    thr_start + 2 * row > 31 ? 31 : thr_start + 2 * row, map_cell[column][row]);
      $fclose(handle);
    end

    // Compare each cell with the noiseless eye where the answer is plain
    expected_clean = 0;
    expected_dirty = 0;
    wrong = 0;
    failures = "";
    for (column = 0; column < 16; column++) begin
      code = strobe_start + 2 * column;
      if (code > 63) code = 63;
      for (row = 0; row < 8; row++) begin
        level = thr_start + 2 * row;
        if (level > 31) level = 31;
        margin = lane.eye_margin(code, level, 1.0);
        reach = 0.0;
        for (int k = 0; k < lane.cursor_count; k++) begin
          size = lane.cursor_uv[k][code] < 0 ? -lane.cursor_uv[k][code] : lane.cursor_uv[k][code];
          if (lane.fall_uv[k][code] > size) size = lane.fall_uv[k][code];
          if (-lane.fall_uv[k][code] > size) size = -lane.fall_uv[k][code];
          reach += size;
        end
        reach += lane.crosstalk_uv;
        if (margin > 4.0 * lane.sigma_uv + 2000.0) begin
          expected_clean++;
          if (map_cell[column][row] != 0) begin
            wrong++;
            failures = {failures, $sformatf(" (%0d,%0d) class %0d where clean", code, level, map_cell[column][row])};
          end
        end else if (reach < lane.threshold_uv(level) - 4.0 * lane.sigma_uv - 2000.0) begin
          expected_dirty++;
          if (map_cell[column][row] == 0) begin
            wrong++;
            failures = {failures, $sformatf(" (%0d,%0d) clean where the lobe cannot reach", code, level)};
          end
        end
      end
    end

    // Trained point and its neighbours clean
    column = (saved_strobe - strobe_start) / 2;
    row = (saved_thr - thr_start) / 2;
    ok = map_cell[column][row] == 0;
    if (column > 0) ok &= map_cell[column - 1][row] == 0;
    if (column < 15) ok &= map_cell[column + 1][row] == 0;
    if (row > 0) ok &= map_cell[column][row - 1] == 0;
    if (row < 7) ok &= map_cell[column][row + 1] == 0;

    // Trained codes restored
    read_trained();
    if (!ok) begin
      miss($sformatf("trained point (%0d,%0d) not inside a clean region", saved_strobe, saved_thr));
      return;
    end
    if (wrong > 0 || expected_clean < 4 || expected_dirty < 4) begin
      miss($sformatf("map disagrees with the table at %0d cells of %0d plain ones:%s", wrong,
                     expected_clean + expected_dirty, failures));
      return;
    end
    if (trained_strobe != saved_strobe || trained_thr != saved_thr || trained_trim[0] != saved_trim[0]
        || trained_trim[1] != saved_trim[1] || trained_trim[2] != saved_trim[2] || trained_trim[3] != saved_trim[3]
        || strobe != saved_strobe || thr != saved_thr) begin
      miss($sformatf("codes not restored: strobe %0d thr %0d, were %0d and %0d", strobe, thr, saved_strobe,
                     saved_thr));
      return;
    end
    check_link(512, ok, text);
    if (!ok) begin
      miss({"after the scan: ", text});
      return;
    end
    pass($sformatf("scan of %0d cycles, trained point (%0d,%0d) clean with its neighbours, %0d plain cells agree, codes restored, %s",
                   scan_cycles, saved_strobe, saved_thr, expected_clean + expected_dirty, text));
  endtask

  task case_word_offsets();
    bit ok, all_ok, distinct;
    integer slips_strobe;
    string text, failures;
    integer slips [8];
    integer copies, ui;
    all_ok = 1;
    failures = "";
    ui = lane.ui_codes();
    for (int offset = 0; offset < 8; offset++) begin
      lane.frame_offset = offset;
      trained_link(512, ok, text);
      // Count the slip from the first run's copy of the eye; each copy one UI later sees every bit
      // one slot earlier and needs one slip less
      copies = offset == 0 ? 0 : (2 * (trained_strobe - slips_strobe) + 19 * ui) / (2 * ui) - 9;
      if (offset == 0) slips_strobe = trained_strobe;
      slips[offset] = ok ? (trained_slip + copies + 8) % 8 : -1;
      $display("logic_tb: word offset %0d: %s", offset, text);
      if (!ok) begin
        all_ok = 0;
        failures = {failures, $sformatf(" offset %0d: %s;", offset, text)};
      end
    end
    distinct = 1;
    for (int i = 0; i < 8; i++)
      for (int j = i + 1; j < 8; j++)
        if (slips[i] == slips[j]) distinct = 0;
    if (!all_ok) miss(failures);
    else if (!distinct) miss("the 8 offsets did not need 8 different slips");
    else pass($sformatf("rx_word equals tx_word at all 8 offsets, slips on the first copy %0d %0d %0d %0d %0d %0d %0d %0d", slips[0],
                        slips[1], slips[2], slips[3], slips[4], slips[5], slips[6], slips[7]));
  endtask

  task shift_rx_phase(input integer phase_ps);
    rx_shift_ps = ((phase_ps - rx_phase_ps) % WORD_PS + WORD_PS) % WORD_PS;
    rx_phase_ps = phase_ps;
    repeat (2) @(posedge clk_word_rx);
  endtask

  integer phases [5];
  string phase_tables [5];

  task phases_case(input integer count, input integer words);
    bit ok, all_ok;
    string text, failures, strobes;
    all_ok = 1;
    failures = "";
    strobes = "";
    for (int i = 0; i < count; i++) begin
      tx_rst_n = 0;
      rx_rst_n = 0;
      if (phase_tables[i] != "") load_table(phase_tables[i]);
      shift_rx_phase(phases[i]);
      trained_link(words, ok, text);
      $display("logic_tb: phase %0d ps: %s", phases[i], text);
      strobes = {strobes, $sformatf(" %0d", trained_strobe)};
      if (!ok) begin
        all_ok = 0;
        failures = {failures, $sformatf(" phase %0d ps: %s;", phases[i], text)};
      end
    end
    if (all_ok) pass($sformatf("%0d runs trained at the eye centre and aligned, strobes%s", count, strobes));
    else miss(failures);
  endtask

  task case_frame_phases();
    phases = '{0, 1100, 2500, 3900, 5300};
    phase_tables = '{"", "", "", "", ""};
    phases_case(5, 512);
  endtask

  // The late table's first copy is cut at code 0, so training must settle on a later copy
  task case_slow_copies();
    phases = '{0, 2100, 4300, 0, 0};
    phase_tables = '{slow_table_path, slow_table_path, slow_late_table_path, "", ""};
    phases_case(3, 1024);
  endtask

  task case_late_clock();
    integer outcome, waited;
    bit lost, centre_ok, link_ok;
    string centre_text, link_text;
    fork
      bring_up(7, LATE_CLOCK_CYCLES, outcome, waited);
      wait_status(4, 1'b1, LATE_CLOCK_CYCLES, lost);
    join
    if (!lost) begin
      miss("no clock-lost flag while the transmitting die was in reset");
      return;
    end
    if (outcome != TRAINED) begin
      miss(outcome_text(outcome, waited));
      return;
    end
    judge_centre(1.0, centre_ok, centre_text);
    check_link(1024, link_ok, link_text);
    if (centre_ok && link_ok) pass({"clock lost flagged, then ", centre_text, ", ", link_text});
    else miss({centre_text, ", ", link_text});
  endtask

  // Reset the transmitting die alone and expect the receiver to flag it and retrain
  task tx_reset_and_retrain(output bit ok, output string text);
    integer outcome, waited;
    bit lost, centre_ok, link_ok;
    string centre_text, link_text;
    @(negedge clk_word_tx);
    tx_rst_n = 0;
    fork
      begin
        repeat (RESET_CYCLES) @(posedge clk_word_tx);
        @(negedge clk_word_tx);
        tx_rst_n = 1;
      end
      wait_status(4, 1'b1, RESET_CYCLES + FLAG_LIMIT, lost);
    join
    if (!lost) begin
      ok = 0;
      text = "the receiving die never flagged the lost clock";
      return;
    end
    wait_status(4, 1'b0, FLAG_LIMIT, lost);
    wait_outcome(TRAIN_LIMIT, outcome, waited);
    if (outcome != TRAINED) begin
      ok = 0;
      text = {"after the clock returned: ", outcome_text(outcome, waited)};
      return;
    end
    judge_centre(1.0, centre_ok, centre_text);
    check_link(1024, link_ok, link_text);
    ok = centre_ok && link_ok;
    text = {"clock lost flagged, retrained: ", centre_text, ", ", link_text};
  endtask

  task case_tx_reset_training();
    integer outcome, waited;
    bit ok, training;
    string text;
    tx_rst_n = 0;
    rx_rst_n = 0;
    align_start();
    @(negedge clk_word_tx);
    tx_rst_n = 1;
    repeat (TX_LEAD_CYCLES) @(posedge clk_word_tx);
    @(negedge clk_word_rx);
    rx_rst_n = 1;
    rx_table_registers();
    wait_status(7, 1'b1, FLAG_LIMIT, training);
    if (!training) begin
      miss($sformatf("training never started (status 0x%02h)", status));
      return;
    end
    // Reset during the coarse sweep
    repeat (1200) @(posedge clk_word_rx);
    if (status[0] === 1'b1 || status[7] !== 1'b1) begin
      miss($sformatf("training no longer in progress when the reset came (status 0x%02h)", status));
      return;
    end
    tx_reset_and_retrain(ok, text);
    if (ok) pass(text);
    else miss(text);
  endtask

  task case_tx_reset_trained();
    bit ok;
    string text;
    trained_link(512, ok, text);
    if (!ok) begin
      miss({"bring-up: ", text});
      return;
    end
    tx_reset_and_retrain(ok, text);
    if (ok) pass(text);
    else miss(text);
  endtask

  task case_rx_reset();
    integer outcome, waited;
    bit ok, centre_ok, link_ok;
    string text, centre_text, link_text;
    trained_link(512, ok, text);
    if (!ok) begin
      miss({"bring-up: ", text});
      return;
    end
    @(negedge clk_word_rx);
    rx_rst_n = 0;
    repeat (16) @(posedge clk_word_rx);
    @(negedge clk_word_rx);
    rx_rst_n = 1;
    rx_table_registers();
    wait_outcome(TRAIN_LIMIT, outcome, waited);
    if (outcome != TRAINED) begin
      miss({"after the receiver reset: ", outcome_text(outcome, waited)});
      return;
    end
    judge_centre(1.0, centre_ok, centre_text);
    check_link(1024, link_ok, link_text);
    if (centre_ok && link_ok) pass({"retrained with the transmitting die running: ", centre_text, ", ", link_text});
    else miss({centre_text, ", ", link_text});
  endtask

  task dead_link_case(input integer level);
    bit ok;
    string text;
    logic [7:0] errors;
    trained_link(512, ok, text);
    if (!ok) begin
      miss({"bring-up: ", text});
      return;
    end
    lane.hold_latch = level;
    repeat (512) @(posedge clk_word_rx);
    rx_read_register(ERRORS, errors);
    lane.hold_latch = -1;
    if (errors == 8'd255) pass($sformatf("latch held at %0d, checker errors saturated at 255", level));
    else miss($sformatf("latch held at %0d for 512 words, checker errors read %0d", level, errors));
  endtask

  // A grant that never comes stops bring-up at the grant-wait limit, and a restart with the grant
  // back trains
  task case_grant_bringup();
    integer outcome, waited, stopped;
    logic [7:0] high;
    bit centre_ok, link_ok;
    string centre_text, link_text, flagged;
    grant_blocked = 1;
    bring_up(7, 0, outcome, waited);
    stopped = rx_cycles - rx_release_cycle;
    rx_read_register(STATUS_HIGH, high);
    flagged = $sformatf("%s after %0d cycles from reset, train_request %b, status register 0x14 reads 0x%02h",
                        status_text(status), stopped, train_request, high);
    if (outcome != TIMED_OUT || status[8] !== 1'b1 || status[3:1] !== 3'd1 || status[0] !== 1'b0 || status[7] !== 1'b0
        || train_request !== 1'b0 || high !== 8'h01) begin
      miss({"grant held low: ", outcome_text(outcome, waited), "; ", flagged});
      return;
    end
    if (stopped < GRANT_WAIT_CYCLES || stopped > GRANT_WAIT_CYCLES + 256) begin
      miss($sformatf("grant-wait flag after %0d cycles, not within 256 cycles past the %0d-cycle limit", stopped,
                     GRANT_WAIT_CYCLES));
      return;
    end
    $display("logic_tb: grant held low: %s", flagged);

    // Restart with the grant back
    grant_blocked = 0;
    rx_write_register(CONTROL, 8'h02);
    wait_outcome(TRAIN_LIMIT, outcome, waited);
    if (outcome != TRAINED || status[8] !== 1'b0) begin
      miss({"restart with the grant back: ", outcome_text(outcome, waited)});
      return;
    end
    judge_centre(1.0, centre_ok, centre_text);
    check_link(512, link_ok, link_text);
    if (centre_ok && link_ok) pass({"grant held low: ", flagged, "; restarted: ", centre_text, ", ", link_text});
    else miss({"restart with the grant back: ", centre_text, ", ", link_text});
  endtask

  // A grant that never comes ends a margin scan at its limit with the trained codes restored
  task case_grant_scan();
    bit ok, seen;
    string text, flagged;
    integer start, waited, saved_strobe, saved_thr;
    logic [7:0] high;
    trained_link(512, ok, text);
    if (!ok) begin
      miss({"bring-up: ", text});
      return;
    end
    saved_strobe = trained_strobe;
    saved_thr = trained_thr;
    grant_blocked = 1;
    rx_write_register(CONTROL, 8'h01);
    start = rx_cycles;
    wait_status(9, 1'b1, SCAN_STOP_CYCLES + FLAG_LIMIT, seen);
    waited = rx_cycles - start;
    if (!seen) begin
      miss($sformatf("no scan-limit flag within %0d cycles (%s)", SCAN_STOP_CYCLES + FLAG_LIMIT, status_text(status)));
      return;
    end
    if (waited < SCAN_STOP_CYCLES || waited > SCAN_STOP_CYCLES + 128) begin
      miss($sformatf("scan-limit flag after %0d cycles, not within 128 cycles past the %0d-cycle limit", waited,
                     SCAN_STOP_CYCLES));
      return;
    end
    wait_status(6, 1'b1, FLAG_LIMIT, seen);
    rx_read_register(STATUS_HIGH, high);
    read_trained();
    flagged = $sformatf("%s after %0d cycles, status register 0x14 reads 0x%02h, strobe %0d thr %0d",
                        status_text(status), waited, high, strobe, thr);
    if (!seen || status[0] !== 1'b1 || status[3:1] !== 3'd0 || status[7] !== 1'b0 || train_request !== 1'b0
        || high !== 8'h02 || strobe != saved_strobe || thr != saved_thr || trained_strobe != saved_strobe
        || trained_thr != saved_thr) begin
      miss({"grant held low in a scan: ", flagged});
      return;
    end
    $display("logic_tb: grant held low in a scan: %s", flagged);

    // Carry payload on the restored codes, then scan again with the grant back
    grant_blocked = 0;
    check_link(512, ok, text);
    if (!ok) begin
      miss({"after the stopped scan: ", text});
      return;
    end
    rx_write_register(CONTROL, 8'h01);
    start = rx_cycles;
    wait_status(6, 1'b0, FLAG_LIMIT, seen);
    if (seen) wait_status(6, 1'b1, SCAN_STOP_CYCLES, seen);
    waited = rx_cycles - start;
    if (!seen || status[9] !== 1'b0) begin
      miss($sformatf("second scan with the grant back: %s after %0d cycles", status_text(status), waited));
      return;
    end
    pass($sformatf("grant held low in a scan: %s; %s; a scan with the grant back ended in %0d cycles with the flag clear",
                   flagged, text, waited));
  endtask

  // Length of the open run of codes that holds a strobe code at a threshold, 0 where the code is shut
  function automatic integer open_span(input integer code, input integer thr_code);
    integer low, high;
    if (lane.eye_margin(code, thr_code, 1.0) <= 0.0) return 0;
    low = code;
    high = code;
    while (low > 0 && lane.eye_margin(low - 1, thr_code, 1.0) > 0.0) low--;
    while (high < 63 && lane.eye_margin(high + 1, thr_code, 1.0) > 0.0) high++;
    return high - low + 1;
  endfunction

  // Ends of the open run of codes that holds a strobe code at a threshold. A shut code or a
  // threshold out of range gives a low end above the high end.
  function automatic integer open_low(input integer code, input integer thr_code);
    integer low;
    if (thr_code < 0 || thr_code > 31 || lane.eye_margin(code, thr_code, 1.0) <= 0.0) return 64;
    low = code;
    while (low > 0 && lane.eye_margin(low - 1, thr_code, 1.0) > 0.0) low--;
    return low;
  endfunction

  function automatic integer open_high(input integer code, input integer thr_code);
    integer high;
    if (thr_code < 0 || thr_code > 31 || lane.eye_margin(code, thr_code, 1.0) <= 0.0) return -1;
    high = code;
    while (high < 63 && lane.eye_margin(high + 1, thr_code, 1.0) > 0.0) high++;
    return high;
  endfunction

  // Codes open at a threshold and at the thresholds a code either side of it, 0 where none
  function automatic integer held_span(input integer code, input integer thr_code);
    integer low, high;
    low = open_low(code, thr_code);
    high = open_high(code, thr_code);
    for (int near = thr_code - 1; near <= thr_code + 1; near += 2) begin
      if (open_low(code, near) > low) low = open_low(code, near);
      if (open_high(code, near) < high) high = open_high(code, near);
    end
    return high >= low ? high - low + 1 : 0;
  endfunction

  // Threshold code at or above the floor whose held span at a strobe code is widest, the lower on a tie
  function automatic integer widest_held(input integer code);
    integer best;
    best = floor_code;
    for (int thr_code = floor_code; thr_code < 32; thr_code++)
      if (held_span(code, thr_code) > held_span(code, best)) best = thr_code;
    return best;
  endfunction

  // Threshold code at or above the floor whose own span at a strobe code is widest, the lower on a tie
  function automatic integer widest_open(input integer code);
    integer best;
    best = floor_code;
    for (int thr_code = floor_code; thr_code < 32; thr_code++)
      if (open_span(code, thr_code) > open_span(code, best)) best = thr_code;
    return best;
  endfunction

  // Judge the trained threshold against the noiseless spans of a table at the trained strobe. Its span
  // held over the codes either side must be the widest held span at or above the floor (one code short
  // allowed for the noise at the span's edges), and where the code with the widest span of its own
  // differs, the trained code must hold more than that one does. differs tells the caller whether it did.
  task judge_threshold(input string path, output bit ok, output bit differs, output string text);
    string spans, link_text;
    integer widest_code, held, held_code, trained_held, widest_held_span;
    tx_rst_n = 0;
    rx_rst_n = 0;
    load_table(path);
    differs = 0;
    trained_link(1024, ok, link_text);
    if (!ok) begin
      text = {"bring-up: ", link_text};
      return;
    end
    held_code = widest_held(trained_strobe);
    held = held_span(trained_strobe, held_code);
    widest_code = widest_open(trained_strobe);
    widest_held_span = held_span(trained_strobe, widest_code);
    differs = held_code != widest_code;
    spans = "";
    for (int code = floor_code > 0 ? floor_code - 1 : 0; code < 32; code++)
      if (open_span(trained_strobe, code) > 0)
        spans = {spans, $sformatf(" %0d:%0d/%0d", code, open_span(trained_strobe, code), held_span(trained_strobe, code))};
    trained_held = held_span(trained_strobe, trained_thr);
    text = $sformatf("thr %0d (%0.1f mV) holds %0d codes, %0d over its neighbours; the widest held span is %0d codes at thr %0d, the widest own span %0d codes at thr %0d (held %0d); spans (thr:own/held)%s; %s",
                     trained_thr, lane.threshold_uv(trained_thr) / 1000.0, open_span(trained_strobe, trained_thr),
                     trained_held, held, held_code, open_span(trained_strobe, widest_code), widest_code,
                     widest_held_span, spans, link_text);
    ok = 0;
    if (held == 0) text = {"no held span at the trained strobe: ", text};
    else if (trained_thr < floor_code) text = {"trained below the floor: ", text};
    else if (trained_held < held - 1) text = {"not the widest held span: ", text};
    else if (differs && trained_held <= widest_held_span) text = {"no wider held than the widest own span: ", text};
    else ok = 1;
  endtask

  task case_widest_threshold();
    bit ok, differs;
    string text;
    judge_threshold(table_path, ok, differs, text);
    if (ok) pass(text);
    else miss(text);
  endtask

  // On the typical and fast tables, the held span must beat the widest own span on at least one of
  // them, or the case decides nothing
  task case_held_threshold();
    bit ok, differs, all_ok, any_differs;
    string text, results, paths [2], names [2];
    paths = '{table_path, fast_table_path};
    names = '{"typical", "fast"};
    all_ok = 1;
    any_differs = 0;
    results = "";
    for (int i = 0; i < 2; i++) begin
      judge_threshold(paths[i], ok, differs, text);
      $display("logic_tb: %s table: %s", names[i], text);
      all_ok &= ok;
      any_differs |= differs;
      if (i > 0) results = {results, "; "};
      results = {results, names[i], differs ? " (own and held differ) " : " ", text};
    end
    if (!all_ok) miss(results);
    else if (!any_differs) miss({"neither table tells the held span from the own span, so the case decides nothing: ", results});
    else pass(results);
  endtask

  // First copy of the eye at a threshold, or -1: an open run with a shut code on each side, or a run
  // from code 0 that is no more than a code shorter than the run after it, so cut only by the line's end
  task earliest_copy(input integer thr_code, output integer first, output integer last);
    integer start, starts [2], ends [2], runs;
    first = -1;
    last = -1;
    start = -1;
    runs = 0;
    for (int code = 0; code <= 64 && runs < 2; code++) begin
      if (code < 64 && lane.eye_margin(code, thr_code, 1.0) > 0.0) begin
        if (start < 0) start = code;
      end else begin
        if (start >= 0 && code < 64) begin
          starts[runs] = start;
          ends[runs] = code - 1;
          runs++;
        end
        start = -1;
      end
    end
    if (runs == 0) return;
    if (starts[0] > 0 || (runs == 2 && ends[0] - starts[0] >= ends[1] - starts[1] - 1)) begin
      first = starts[0];
      last = ends[0];
    end else if (runs == 2) begin
      first = starts[1];
      last = ends[1];
    end
  endtask

  // The strobe must end on the earliest copy of the eye, with rx_word aligned. The slow table's coarse
  // sweep finds that copy itself, and the uneven table's finds the last one, two UIs later.
  task case_earliest_copy();
    bit ok, all_ok;
    string text, failures, found, paths [2], names [2];
    integer first, last;
    paths = '{slow_table_path, synthetic("slow_uneven")};
    names = '{"slow", "slow_uneven"};
    all_ok = 1;
    failures = "";
    found = "";
    for (int i = 0; i < 2; i++) begin
      tx_rst_n = 0;
      rx_rst_n = 0;
      load_table(paths[i]);
      trained_link(1024, ok, text);
      earliest_copy(trained_thr, first, last);
      text = $sformatf("%s: earliest copy at codes %0d to %0d, strobe line %0d ps at the trained code, %s", names[i],
                       first, last, lane.delay_ps[trained_strobe], text);
      $display("logic_tb: %s", text);
      if (!ok || first < 0 || trained_strobe < first || trained_strobe > last) begin
        all_ok = 0;
        if (failures != "") failures = {failures, "; "};
        failures = {failures, text};
      end else begin
        if (found != "") found = {found, "; "};
        found = {found, text};
      end
    end
    if (all_ok) pass({"trained on the earliest copy: ", found});
    else miss(failures);
  endtask

  // On the model's slow table the first copy of the eye is clean from code 0 up, cut by the line's end
  // alone. The strobe must end on it, less than a UI from code 0, with rx_word aligned.
  task case_cut_copy();
    bit ok;
    string text;
    integer first, last;
    load_table(slow_model_table_path);
    trained_link(1024, ok, text);
    earliest_copy(trained_thr, first, last);
    text = $sformatf("first copy at codes %0d to %0d, %0d codes a UI, strobe line %0d ps at the trained code, %s", first,
                     last, ui_codes, lane.delay_ps[trained_strobe], text);
    if (!ok) miss(text);
    else if (first != 0) miss({"the table has no copy cut at code 0 alone, so the case decides nothing: ", text});
    else if (trained_strobe > last) miss({"not on the copy cut at code 0: ", text});
    else pass(text);
  endtask

  // Training from reset on each corner's table must end within the 50 us budget
  task case_training_time();
    bit ok, all_ok;
    string text, results, paths [3], names [3];
    paths = '{table_path, slow_table_path, fast_table_path};
    names = '{"typical", "slow", "fast"};
    all_ok = 1;
    results = "";
    for (int i = 0; i < 3; i++) begin
      tx_rst_n = 0;
      rx_rst_n = 0;
      load_table(paths[i]);
      trained_link(512, ok, text);
      $display("logic_tb: %s table: %s", names[i], text);
      if (!ok || trained_cycles > TRAIN_BUDGET) all_ok = 0;
      if (i > 0) results = {results, ";"};
      results = {results, $sformatf(" %s %0.1f us (%0d cycles), strobe %0d, thr %0d at %0.1f mV, trims %0d %0d %0d %0d, held span %0d codes as measured and %0d noiseless, own span %0d noiseless",
                                    names[i], trained_cycles * WORD_PS / 1.0e6, trained_cycles, trained_strobe,
                                    trained_thr, lane.threshold_uv(trained_thr) / 1000.0, trim_value(trained_trim[0]),
                                    trim_value(trained_trim[1]), trim_value(trained_trim[2]), trim_value(trained_trim[3]),
                                    rx_die.sequencer.widest_high - rx_die.sequencer.widest_low + 1,
                                    held_span(trained_strobe, trained_thr), open_span(trained_strobe, trained_thr))};
      if (!ok) results = {results, " ", text};
    end
    if (all_ok) pass($sformatf("every corner's table trained within %0d cycles:%s", TRAIN_BUDGET, results));
    else miss($sformatf("a corner's table missed the %0d-cycle budget or did not train:%s", TRAIN_BUDGET, results));
  endtask

  // Retrains seen while counting, each a rise of the training flag
  bit count_retrains = 0;
  integer retrains = 0;
  bit was_training = 0;
  always @(posedge clk_word_rx) begin
    #1;
    if (count_retrains && status[7] === 1'b1 && !was_training) retrains++;
    was_training = status[7] === 1'b1;
  end

  function string synthetic(input string name);
    return {cases_path, "/table_", name, ".txt"};
  endfunction

  // Wait for ring_enable to read a value, by cycle count
  task wait_ring(input logic value, input integer limit, output bit seen);
    seen = 0;
    for (int cycle = 0; cycle < limit && !seen; cycle++) begin
      @(posedge clk_word_rx);
      #1;
      if (ring_enable === value) seen = 1;
    end
  endtask

  // Compare the ring counts of two periods with a drift limit. The count of one window can fall one
  // edge either side of its mean, so the change must clear the limit by two.
  task drift_premise(input integer from_ps, input integer to_ps, input integer limit, output bit ok,
                     output string text, output real change);
    change = RING_WINDOW_PS / from_ps - RING_WINDOW_PS / to_ps;
    if (change < 0.0) change = -change;
    ok = change > limit + 2.0;
    text = $sformatf("ring %0d ps to %0d ps, a count change of %0.1f against a drift limit of %0d", from_ps, to_ps,
                     change, limit);
  endtask

  // A link trained on one table moves to another during traffic. It must retrain exactly once, stay
  // within half a UI of the aligned code or hop to the neighbouring copy with a one-bit slip, carry
  // the words unchanged, and take a new ring reference so that the next drift check finds no drift.
  // hop is 1 where the move must end on the neighbouring copy, 0 where the slip must stay, and -1
  // where either will do. The wait for the next check costs 65536 cycles, so only the cases that
  // stand for a new steady temperature take it.
  task drift_case(input string train_path, input string run_path, input integer hop, input bit next_check);
    integer outcome, waited, strobe_before, slip_before, from_ps, moved, start, retrain;
    bit ok, seen, centre_ok, link_ok, premise_ok;
    string text, centre_text, link_text, premise_text;
    logic [7:0] limit;
    real change;
    load_table(train_path);
    trained_link(1024, ok, text);
    if (!ok) begin
      miss({"bring-up: ", text});
      return;
    end
    strobe_before = trained_strobe;
    slip_before = trained_slip;
    from_ps = lane.ring_period_ps;
    $display("logic_tb: trained before the move: %s", text);

    // Move during traffic and count retrains from here on
    rx_read_register(DRIFT_LIMIT, limit);
    retrains = 0;
    count_retrains = 1;
    load_table(run_path);
    drift_premise(from_ps, lane.ring_period_ps, limit, premise_ok, premise_text, change);
    if (!premise_ok) begin
      miss({premise_text, ", so no drift check can see the move"});
      return;
    end
    start = rx_cycles;
    wait_status(5, 1'b1, DRIFT_CHECK_CYCLES + FLAG_LIMIT, seen);
    if (!seen) begin
      miss($sformatf("no drift retrain within %0d cycles (%s), %s", DRIFT_CHECK_CYCLES + FLAG_LIMIT,
                     status_text(status), premise_text));
      return;
    end
    wait_outcome(TRAIN_LIMIT, outcome, waited);
    if (outcome != TRAINED) begin
      miss({"drift retrain: ", outcome_text(outcome, waited)});
      return;
    end
    retrain = waited;
    waited = rx_cycles - start;
    judge_centre(1.0, centre_ok, centre_text);
    check_link(1024, link_ok, link_text);
    text = $sformatf("strobe %0d slip %0d before, retrained %0d cycles after the move (the retrain %0d cycles, %0.1f us) to %s, %s, %s",
                     strobe_before, slip_before, waited, retrain, retrain * WORD_PS / 1.0e6, centre_text, link_text,
                     premise_text);
    if (!centre_ok || !link_ok) begin
      miss({"after the drift retrain: ", text});
      return;
    end
    if (retrain > TRAIN_BUDGET) begin
      miss($sformatf("the retrain took more than the %0d-cycle budget: %s", TRAIN_BUDGET, text));
      return;
    end

    // Let the next drift check run on the steady table
    if (next_check) begin
      wait_ring(1'b1, DRIFT_CHECK_CYCLES + FLAG_LIMIT, seen);
      if (seen) wait_ring(1'b0, FLAG_LIMIT, seen);
      if (!seen) begin
        miss({"no drift check after the retrain: ", text});
        return;
      end
      repeat (FLAG_LIMIT) @(posedge clk_word_rx);
    end
    count_retrains = 0;
    if (retrains != 1) begin
      miss($sformatf("%0d retrains where one belongs: %s", retrains, text));
      return;
    end

    // Judge the copy by the slip, which moves back a bit on a hop to the copy one UI later
    moved = (slip_before - trained_slip + 8) % 8;
    if (hop == 1 && !((moved == 1 && trained_strobe > strobe_before) || (moved == 7 && trained_strobe < strobe_before)))
      miss({"no hop to the neighbouring copy with a one-bit slip: ", text});
    else if (hop == 0 && moved != 0)
      miss({"the slip moved: ", text});
    else if (next_check)
      pass({"one retrain, none at the next check: ", text});
    else
      pass({"one retrain: ", text});
  endtask

  // The model's typical and fast tables. The move is larger than any temperature and supply change
  // and shifts every figure that a retrain depends on at once (the eye's code and width, the codes in
  // a UI and the ring period), while ui_codes keeps its typical value as on a die that drifts.
  task case_corner_drift();
    drift_case(table_path, fast_table_path, -1, 1);
  endtask

  // A fast lane, whose range holds about 1.3 copies of the eye, drifts until its eye at code 10 is cut
  // by code 0, so the retrain must end on the copy one UI later
  task case_range_end_slip();
    drift_case(synthetic("fast"), synthetic("fast_slower"), 1, 0);
  endtask

  // A limit written above the count change of a move must hold the strobe through the next drift
  // check, so the sequencer compares with register 0x15 rather than its reset value
  task case_drift_limit();
    integer from_ps, strobe_before;
    bit ok, seen;
    string text, premise_text;
    logic [7:0] reset_limit;
    real change;
    load_table(synthetic("typical"));
    trained_link(512, ok, text);
    if (!ok) begin
      miss({"bring-up: ", text});
      return;
    end
    strobe_before = trained_strobe;
    from_ps = lane.ring_period_ps;
    rx_read_register(DRIFT_LIMIT, reset_limit);
    rx_set_register(DRIFT_LIMIT, 8'd255);

    retrains = 0;
    count_retrains = 1;
    load_table(synthetic("typical_slower"));
    drift_premise(from_ps, lane.ring_period_ps, reset_limit, ok, premise_text, change);
    if (!ok || change > 253.0) begin
      miss({premise_text, ", so the written limit of 255 decides nothing"});
      return;
    end
    wait_ring(1'b1, DRIFT_CHECK_CYCLES + FLAG_LIMIT, seen);
    if (seen) wait_ring(1'b0, FLAG_LIMIT, seen);
    if (!seen) begin
      miss("no drift check after the move");
      return;
    end
    repeat (FLAG_LIMIT) @(posedge clk_word_rx);
    count_retrains = 0;
    text = $sformatf("limit 255 written, %s; %0d retrains, strobe %0d then %0d", premise_text, retrains, strobe_before,
                     strobe);
    if (retrains == 0 && strobe == strobe_before) pass(text);
    else miss(text);
  endtask

  // Count received words that differ from those sent, at the best latency up to MAX_LATENCY words
  // in each chunk; a word that never arrives counts as wrong
  task count_word_errors(input integer count, output integer errors);
    integer start, best, mismatches, limit, anchor;
    errors = 0;
    for (int chunk = 0; chunk < count / CHUNK; chunk++) begin
      start = received_count;
      limit = 2 * CHUNK + 200;
      while (received_count < start + CHUNK && limit > 0) begin
        @(posedge clk_word_rx);
        limit--;
      end
      if (received_count < start + CHUNK) begin
        errors += CHUNK;
        continue;
      end
      anchor = received_sent[start % HISTORY];
      best = CHUNK;
      for (int latency = 0; latency <= MAX_LATENCY; latency++) begin
        mismatches = 0;
        for (int i = 0; i < CHUNK; i++)
          if (sent[(anchor - latency + i) % HISTORY] !== received[(start + i) % HISTORY]) mismatches++;
        if (mismatches < best) best = mismatches;
      end
      errors += best;
    end
  endtask

  // Train on one table, move to another during traffic with the drift monitor on or off, and count
  // the errors once a drift check and a retrain have had their time
  task run_drift();
    integer monitor, strobe_before, slip_before, word_errors;
    logic [7:0] errors_before, errors_after;
    bit ok;
    string text;
    if (!$value$plusargs("monitor=%d", monitor)) monitor = 1;

    // Read the run table first, so that an unusable one stops the run before training
    load_table(run_table_path);
    load_table(train_table_path);
    trained_link(1024, ok, text);
    verdict_given = 1;
    if (!ok) begin
      $display("drift_run failed bring-up on %s: %s", train_table_path, text);
      return;
    end
    if (monitor == 0) rx_set_register(DRIFT_MONITOR, 8'd0);
    strobe_before = trained_strobe;
    slip_before = trained_slip;
    $display("logic_tb: trained before the move: %s", text);

    retrains = 0;
    count_retrains = 1;
    load_table(run_table_path);
    repeat (DRIFT_CHECK_CYCLES + TRAIN_LIMIT) @(posedge clk_word_rx);
    rx_read_register(ERRORS, errors_before);
    count_word_errors(DRIFT_RUN_WORDS, word_errors);
    rx_read_register(ERRORS, errors_after);
    count_retrains = 0;
    read_trained();
    $display("drift_run monitor %0d strobe_before %0d slip_before %0d strobe_after %0d slip_after %0d retrains %0d words %0d word_errors %0d checker_before %0d checker_after %0d",
             monitor, strobe_before, slip_before, strobe, trained_slip, retrains, DRIFT_RUN_WORDS, word_errors,
             errors_before, errors_after);
  endtask

  // Bring-up only, for the training runner
  task run_training();
    integer handle, address, value, outcome, waited, count;
    integer addresses [$], values [$];
    tx_rst_n = 0;
    rx_rst_n = 0;
    if (registers_path != "") begin
      handle = $fopen(registers_path, "r");
      if (handle == 0) begin
        $display("logic_tb: cannot open %s", registers_path);
        $finish;
      end
      while ($fscanf(handle, "%d %d", address, value) == 2) begin
        addresses.push_back(address);
        values.push_back(value);
      end
      if (!$feof(handle)) begin
        $display("logic_tb: %s holds a line that is not an address and a value", registers_path);
        $finish;
      end
      $fclose(handle);
    end
    align_start();
    @(negedge clk_word_tx);
    tx_rst_n = 1;
    for (int i = 0; i < addresses.size(); i++) tx_set_register(addresses[i], values[i]);
    repeat (TX_LEAD_CYCLES) @(posedge clk_word_tx);
    @(negedge clk_word_rx);
    rx_rst_n = 1;
    for (int i = 0; i < addresses.size(); i++) rx_set_register(addresses[i], values[i]);
    wait_outcome(TRAIN_LIMIT, outcome, waited);
    read_trained();
    $display("training trained %0d status %0d cycles %0d strobe %0d thr %0d trims %0d %0d %0d %0d slip %0d tx_code %0d tx_width %0d",
             outcome == TRAINED, status, trained_cycles, trained_strobe, trained_thr, trained_trim[0], trained_trim[1],
             trained_trim[2], trained_trim[3], trained_slip, tx_code, tx_width);
    verdict_given = 1;
  endtask

  // Print each change of the receive die's status with +trace
  bit trace = 0;
  logic [7:0] last_status = 8'hxx;
  logic last_enable = 1'bx;
  always @(posedge clk_word_rx) begin
    if (trace && (status !== last_status || clock_enable !== last_enable))
      $display("logic_tb: cycle %0d status 0x%02h strobe %0d thr %0d cal_sel %0d clock_enable %b", rx_cycles, status,
               strobe, thr, cal_sel, clock_enable);
    last_status = status;
    last_enable = clock_enable;
  end

  // Stop any case that runs past its cycle count
  initial begin
    wait (rx_cycles >= WATCHDOG_CYCLES);
    if (!verdict_given) miss($sformatf("still running after %0d cycles", WATCHDOG_CYCLES));
    $finish;
  end

  initial begin
    // Drive both resets from unknown to low, so every asynchronous reset sees its edge
    tx_rst_n = 0;
    rx_rst_n = 0;
    if (!$value$plusargs("case=%s", case_name)) case_name = "bringup";
    if (!$value$plusargs("table=%s", table_path)) table_path = "tests/cases/table_typical.txt";
    if (!$value$plusargs("slow_table=%s", slow_table_path)) slow_table_path = "tests/cases/table_slow.txt";
    if (!$value$plusargs("slow_late_table=%s", slow_late_table_path))
      slow_late_table_path = "tests/cases/table_slow_late.txt";
    if (!$value$plusargs("slow_model_table=%s", slow_model_table_path))
      slow_model_table_path = "tests/cases/table_slow_model.txt";
    if (!$value$plusargs("fast_offset_table=%s", fast_offset_table_path)) fast_offset_table_path = "";
    if (!$value$plusargs("fast_table=%s", fast_table_path)) fast_table_path = "";
    if (!$value$plusargs("cases=%s", cases_path)) cases_path = "tests/cases";
    if (!$value$plusargs("records=%s", records_path)) records_path = "";
    if (!$value$plusargs("train_table=%s", train_table_path)) train_table_path = "";
    if (!$value$plusargs("run_table=%s", run_table_path)) run_table_path = "";
    if (!$value$plusargs("registers=%s", registers_path)) registers_path = "";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    trace = $test$plusargs("trace");
    $display("logic_tb: case %s", case_name);
    load_table(table_path);

    if (case_name == "bringup") case_bringup();
    else if (case_name == "weak_code") case_weak_code();
    else if (case_name == "fast_offsets") case_fast_offsets();
    else if (case_name == "margin_scan") case_margin_scan();
    else if (case_name == "word_offsets") case_word_offsets();
    else if (case_name == "frame_phases") case_frame_phases();
    else if (case_name == "slow_copies") case_slow_copies();
    else if (case_name == "late_clock") case_late_clock();
    else if (case_name == "tx_reset_training") case_tx_reset_training();
    else if (case_name == "tx_reset_trained") case_tx_reset_trained();
    else if (case_name == "rx_reset") case_rx_reset();
    else if (case_name == "dead_link_0") dead_link_case(0);
    else if (case_name == "dead_link_1") dead_link_case(1);
    else if (case_name == "drift_retrain") drift_case(synthetic("typical"), synthetic("typical_slower"), 0, 1);
    // The slow lane moved by more than half a UI. Slower, its eye leaves the range at code 0 and the
    // retrain must hop, and faster, the copy below lies as near to the aligned code as the eye itself.
    else if (case_name == "slow_drift_slower") drift_case(synthetic("slow"), synthetic("slow_slower"), 1, 0);
    else if (case_name == "slow_drift_faster") drift_case(synthetic("slow"), synthetic("slow_faster"), -1, 0);
    else if (case_name == "corner_drift") case_corner_drift();
    else if (case_name == "drift_limit") case_drift_limit();
    else if (case_name == "range_end_slip") case_range_end_slip();
    else if (case_name == "drift_run") run_drift();
    else if (case_name == "grant_bringup") case_grant_bringup();
    else if (case_name == "grant_scan") case_grant_scan();
    else if (case_name == "widest_threshold") case_widest_threshold();
    else if (case_name == "held_threshold") case_held_threshold();
    else if (case_name == "earliest_copy") case_earliest_copy();
    else if (case_name == "cut_copy") case_cut_copy();
    else if (case_name == "training_time") case_training_time();
    else if (case_name == "training") run_training();
    else $display("logic_tb: unknown case %s", case_name);
    $finish;
  end
endmodule
