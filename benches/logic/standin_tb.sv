// Lane stand-in test
`timescale 1ps / 1ps

module standin_tb;
  localparam int SAMPLES = 1024;

  logic       clk_nibble_tx = 0;
  logic [3:0] tx_nibble = 0;
  logic [2:0] tx_code = 7;
  logic [4:0] trim [4];
  logic [4:0] thr = 0;
  logic [5:0] strobe = 5;
  logic [2:0] cal_sel = 0;
  logic [3:0] rx_nibble;
  logic       clk_nibble_rx;
  logic       ring_enable = 0;
  logic       ring;

  lane_standin lane (
    .clk_nibble_tx(clk_nibble_tx), .tx_nibble(tx_nibble), .tx_code(tx_code), .clock_enable(1'b1),
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .thr(thr), .strobe(strobe),
    .cal_sel(cal_sel), .ring_enable(ring_enable), .rx_nibble(rx_nibble), .clk_nibble_rx(clk_nibble_rx), .ring(ring)
  );

  always #1600 clk_nibble_tx = ~clk_nibble_tx;

  // Record the noiseless input of every sample
  real input_uv [SAMPLES];
  always @(lane.sampled) if (lane.samples - 1 < SAMPLES) input_uv[lane.samples - 1] = lane.noiseless_uv;

  // Send nibbles from a given nibble count on, changing between edges
  integer nibbles = 0;
  always @(posedge clk_nibble_tx) nibbles++;
  task send(input integer first, input logic [3:0] value);
    while (nibbles < first) @(negedge clk_nibble_tx);
    tx_nibble = value;
  endtask

  // Held decision of one comparator on a quiet line
  task decision(input integer comparator, input logic [4:0] trim_code, input logic [4:0] thr_code);
    trim[comparator] = trim_code;
    thr = thr_code;
    repeat (3) @(negedge clk_nibble_tx);
    $display("standin: decision %0d trim 0x%02h thr %0d is %0d", comparator, trim_code, thr_code, lane.held[comparator]);
  endtask

  // Time ten ring periods, then check that the ring stops low once disabled
  task measure_ring();
    realtime first, last, high_start, high_time;
    ring_enable = 1;
    @(posedge ring);
    first = $realtime;
    high_time = 0;
    repeat (10) begin
      high_start = $realtime;
      @(negedge ring);
      high_time += $realtime - high_start;
      @(posedge ring);
    end
    last = $realtime;
    ring_enable = 0;
    repeat (2) @(negedge clk_nibble_tx);
    $display("standin: ring period %0.0f high %0.0f stopped %b", (last - first) / 10, high_time / 10, ring);
  endtask

  initial begin
    string path, typical, reason;
    bit ok;
    real centre, sum, square, noise;
    integer width, count;

    for (int i = 0; i < 4; i++) trim[i] = 0;
    if (!$value$plusargs("table=%s", path) || !$value$plusargs("typical=%s", typical)) begin
      $display("standin: needs +table and +typical");
      $finish;
    end
    lane.load(path, ok, reason);
    if (!ok) begin
      $display("standin: table unusable: %s", reason);
      $finish;
    end

    // Steps through the cursors: rising at bit 40, falling at bit 80, rising at 120 at tx_code 3
    send(10, 4'b1111);
    send(20, 4'b0000);
    send(29, 4'b0000);
    tx_code = 3;
    send(30, 4'b1111);
    send(40, 4'b0000);
    tx_code = 7;
    lane.frame_offset = 2;
    send(50, 4'b1111);
    send(60, 4'b0000);
    repeat (4) @(negedge clk_nibble_tx);
    lane.frame_offset = 0;
    for (int first = 40; first <= 200; first += 40)
      $display("standin: input from sample %0d %0.0f %0.0f %0.0f %0.0f", first, input_uv[first], input_uv[first + 1],
               input_uv[first + 2], input_uv[first + 3]);
    $display("standin: input from sample 202 %0.0f %0.0f %0.0f %0.0f", input_uv[202], input_uv[203], input_uv[204],
             input_uv[205]);

    // Offsets, sign-magnitude trims and the threshold on a quiet line
    decision(0, 5'h00, 0);
    decision(0, 5'h11, 0);
    decision(0, 5'h12, 0);
    decision(0, 5'h10, 0);
    decision(0, 5'h02, 1);
    decision(0, 5'h02, 2);
    decision(1, 5'h01, 0);
    decision(1, 5'h02, 0);
    decision(1, 5'h12, 0);
    thr = 0;
    trim[0] = 5'h00;
    trim[1] = 5'h00;

    // Calibration mux passes the held decisions of comparators 0 and 1
    cal_sel = 4;
    repeat (4) @(negedge clk_nibble_tx);
    $display("standin: cal_sel 4 gives %b", rx_nibble);
    cal_sel = 5;
    repeat (4) @(negedge clk_nibble_tx);
    $display("standin: cal_sel 5 gives %b", rx_nibble);
    cal_sel = 0;
    measure_ring();

    // Eye of the synthetic typical table and the noise of its sigma
    lane.noise_seed = 5;
    lane.load(typical, ok, reason);
    if (!ok) begin
      $display("standin: typical table unusable: %s", reason);
      $finish;
    end
    measure_ring();
    for (int code = 0; code < 64; code++)
      $display("standin: margin code %0d thr 10 is %0.0f", code, lane.eye_margin(code, 10, 1.0));
    lane.eye_centre(10, 5, 1.0, centre, width);
    $display("standin: eye near 5 centre %0.1f width %0d", centre, width);
    lane.eye_centre(10, 60, 1.0, centre, width);
    $display("standin: eye near 60 centre %0.1f width %0d", centre, width);
    lane.eye_centre(10, 40, 1.0, centre, width);
    $display("standin: eye near 40 centre %0.1f width %0d", centre, width);
    sum = 0.0;
    square = 0.0;
    count = 0;
    repeat (4000) begin
      @(lane.sampled);
      noise = lane.set_noise_uv;
      sum += noise;
      square += noise * noise;
      count++;
    end
    $display("standin: noise mean %0.1f rms %0.1f over %0d", sum / count, $sqrt(square / count - (sum / count) ** 2),
             count);
    $display("standin: done");
    $finish;
  end
endmodule
