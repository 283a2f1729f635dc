// Lane logic reset test
`timescale 1ps / 1ps

module reset_tb;
  localparam int HALF_NIBBLE_PS = 1600;
  localparam int RESET_CYCLES = 16;
  localparam int CHECK_CYCLES = 400;

  logic clk_word = 0;
  logic clk_nibble = 0;
  logic rst_n;
  logic [3:0] rx_nibble = 4'b0101;
  logic [6:0] reg_addr = 0;
  logic       train_grant = 0;

  // Outputs of the die with a forwarded clock and of the die without one
  typedef struct packed {
    logic [3:0] tx_nibble;
    logic [2:0] tx_code;
    logic [1:0] tx_width;
    logic [7:0] rx_word;
    logic       rx_valid;
    logic [4:0] trim0;
    logic [4:0] trim1;
    logic [4:0] trim2;
    logic [4:0] trim3;
    logic [4:0] thr;
    logic [5:0] strobe;
    logic [63:1] strobe_on;
    logic [2:0] cal_sel;
    logic       train_request;
    logic       ring_enable;
    logic [9:0] status;
    logic       clock_enable;
    logic [7:0] reg_rdata;
  } outputs_t;

  outputs_t clocked;
  outputs_t quiet;

  lane_logic clocked_die (
    .clk_word(clk_word), .clk_nibble_tx(clk_nibble), .clk_nibble_rx(clk_nibble), .rst_n(rst_n),
    .tx_word(8'hA5), .tx_nibble(clocked.tx_nibble), .tx_code(clocked.tx_code), .tx_width(clocked.tx_width),
    .rx_nibble(rx_nibble), .rx_word(clocked.rx_word), .rx_valid(clocked.rx_valid),
    .trim0(clocked.trim0), .trim1(clocked.trim1), .trim2(clocked.trim2), .trim3(clocked.trim3),
    .thr(clocked.thr), .strobe(clocked.strobe), .strobe_on(clocked.strobe_on), .cal_sel(clocked.cal_sel),
    .train_request(clocked.train_request), .train_grant(train_grant), .ring_enable(clocked.ring_enable),
    .ring(1'b0), .status(clocked.status), .clock_enable(clocked.clock_enable),
    .reg_addr(reg_addr), .reg_wdata(8'h00), .reg_write(1'b0), .reg_rdata(clocked.reg_rdata)
  );

  // The forwarded clock and the ring never run on this die
  lane_logic quiet_die (
    .clk_word(clk_word), .clk_nibble_tx(clk_nibble), .clk_nibble_rx(1'b0), .rst_n(rst_n),
    .tx_word(8'hA5), .tx_nibble(quiet.tx_nibble), .tx_code(quiet.tx_code), .tx_width(quiet.tx_width),
    .rx_nibble(4'b0000), .rx_word(quiet.rx_word), .rx_valid(quiet.rx_valid),
    .trim0(quiet.trim0), .trim1(quiet.trim1), .trim2(quiet.trim2), .trim3(quiet.trim3),
    .thr(quiet.thr), .strobe(quiet.strobe), .strobe_on(quiet.strobe_on), .cal_sel(quiet.cal_sel),
    .train_request(quiet.train_request), .train_grant(train_grant), .ring_enable(quiet.ring_enable),
    .ring(1'b0), .status(quiet.status), .clock_enable(quiet.clock_enable),
    .reg_addr(reg_addr), .reg_wdata(8'h00), .reg_write(1'b0), .reg_rdata(quiet.reg_rdata)
  );

  initial begin
    forever begin
      #(HALF_NIBBLE_PS);
      clk_nibble = 1;
      clk_word = ~clk_word;
      #(HALF_NIBBLE_PS);
      clk_nibble = 0;
    end
  end

  // Name the unknown fields of one die's outputs
  function automatic string unknown_fields(input outputs_t value);
    string names;
    names = "";
    if ($isunknown(value.tx_nibble)) names = {names, " tx_nibble"};
    if ($isunknown(value.tx_code)) names = {names, " tx_code"};
    if ($isunknown(value.tx_width)) names = {names, " tx_width"};
    if ($isunknown(value.rx_word)) names = {names, " rx_word"};
    if ($isunknown(value.rx_valid)) names = {names, " rx_valid"};
    if ($isunknown(value.trim0)) names = {names, " trim0"};
    if ($isunknown(value.trim1)) names = {names, " trim1"};
    if ($isunknown(value.trim2)) names = {names, " trim2"};
    if ($isunknown(value.trim3)) names = {names, " trim3"};
    if ($isunknown(value.thr)) names = {names, " thr"};
    if ($isunknown(value.strobe)) names = {names, " strobe"};
    if ($isunknown(value.strobe_on)) names = {names, " strobe_on"};
    if ($isunknown(value.cal_sel)) names = {names, " cal_sel"};
    if ($isunknown(value.train_request)) names = {names, " train_request"};
    if ($isunknown(value.ring_enable)) names = {names, " ring_enable"};
    if ($isunknown(value.status)) names = {names, " status"};
    if ($isunknown(value.clock_enable)) names = {names, " clock_enable"};
    if ($isunknown(value.reg_rdata)) names = {names, $sformatf(" reg_rdata(0x%02h)", reg_addr)};
    return names;
  endfunction

  initial begin
    string found, names;
    integer checks;
    found = "";
    checks = 0;

    // Assert reset from unknown, so every asynchronous reset sees its edge
    rst_n = 0;
    repeat (RESET_CYCLES) @(posedge clk_word);
    @(negedge clk_word);
    rst_n = 1;
    $display("reset_tb: reset released, checking %0d cycles", CHECK_CYCLES);

    // Check both dies at every clock edge, with the register address stepping through all 128
    for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      @(negedge clk_word);
      reg_addr = cycle[6:0];
      train_grant = cycle >= CHECK_CYCLES / 2;
      #(HALF_NIBBLE_PS);
      names = unknown_fields(clocked);
      if (names != "" && found.len() < 400) found = {found, $sformatf(" cycle %0d clocked die:%s;", cycle, names)};
      names = unknown_fields(quiet);
      if (names != "" && found.len() < 400) found = {found, $sformatf(" cycle %0d die without forwarded clock:%s;", cycle, names)};
      checks++;
    end

    if (checks != CHECK_CYCLES) $display("case reset_unknown MISS only %0d of %0d checks ran", checks, CHECK_CYCLES);
    else if (found == "") $display("case reset_unknown PASS no unknown output on either die over %0d cycles", checks);
    else $display("case reset_unknown MISS%s", found);
    $finish;
  end
endmodule
