// Lane register block

module register_block #(
  parameter int DRIFT_LIMIT = 9
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [6:0]   address,
  input  logic [7:0]   write_data,
  input  logic         write,
  output logic [7:0]   read_data,

  output logic         scan_request,
  output logic         restart_request,
  output logic [2:0]   tx_code,
  output logic [1:0]   tx_width,
  output logic [7:0]   thr_floor,
  output logic [7:0]   ui_codes,
  output logic [7:0]   scan_strobe_start,
  output logic [7:0]   scan_strobe_stride,
  output logic [7:0]   scan_thr_start,
  output logic [7:0]   scan_thr_stride,
  output logic [7:0]   drift_limit,
  output logic         drift_monitor,

  input  logic [9:0]   status,
  input  logic [5:0]   strobe,
  input  logic [4:0]   thr,
  input  logic [19:0]  trims,
  input  logic [2:0]   slip,
  input  logic [7:0]   errors,
  input  logic [15:0]  training_cycles,
  input  logic [255:0] margin_map
);

  // Write settings
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scan_request       <= 1'b0;
      restart_request    <= 1'b0;
      tx_code            <= 3'd7;
      tx_width           <= 2'd1;
      thr_floor          <= 8'd5;
      ui_codes           <= 8'd32;
      scan_strobe_start  <= 8'd0;
      scan_strobe_stride <= 8'd4;
      scan_thr_start     <= 8'd0;
      scan_thr_stride    <= 8'd4;
      drift_limit        <= 8'(DRIFT_LIMIT);
      drift_monitor      <= 1'b1;
    end else begin
      scan_request    <= write && address == 7'h00 && write_data[0];
      restart_request <= write && address == 7'h00 && write_data[1];
      if (write) begin
        case (address)
          7'h02:   tx_code            <= write_data[2:0];
          7'h03:   tx_width           <= write_data[1:0];
          7'h04:   thr_floor          <= write_data;
          7'h05:   ui_codes           <= write_data;
          7'h0e:   scan_strobe_start  <= write_data;
          7'h0f:   scan_strobe_stride <= write_data;
          7'h10:   scan_thr_start     <= write_data;
          7'h11:   scan_thr_stride    <= write_data;
          7'h15:   drift_limit        <= write_data;
          7'h16:   drift_monitor      <= write_data[0];
          default: ;
        endcase
      end
    end
  end

  logic       map_selected;
  logic [7:0] map_byte;
  logic [4:0] trim0;
  logic [4:0] trim1;
  logic [4:0] trim2;
  logic [4:0] trim3;
  logic [7:0] cycles_low;
  logic [7:0] cycles_high;
  logic [7:0] status_low;
  logic [7:0] status_high;

  assign map_selected = address >= 7'h20 && address <= 7'h3f;
  assign map_byte     = margin_map[address[4:0] * 8 +: 8];
  assign trim0        = trims[4:0];
  assign trim1        = trims[9:5];
  assign trim2        = trims[14:10];
  assign trim3        = trims[19:15];
  assign cycles_low   = training_cycles[7:0];
  assign cycles_high  = training_cycles[15:8];
  assign status_low   = status[7:0];
  assign status_high  = {6'd0, status[9:8]};

  // Read any address
  always_comb begin
    read_data = 8'd0;
    if (map_selected) begin
      read_data = map_byte;
    end else begin
      case (address)
        7'h01:   read_data = status_low;
        7'h02:   read_data = {5'd0, tx_code};
        7'h03:   read_data = {6'd0, tx_width};
        7'h04:   read_data = thr_floor;
        7'h05:   read_data = ui_codes;
        7'h06:   read_data = {2'd0, strobe};
        7'h07:   read_data = {3'd0, thr};
        7'h08:   read_data = {3'd0, trim0};
        7'h09:   read_data = {3'd0, trim1};
        7'h0a:   read_data = {3'd0, trim2};
        7'h0b:   read_data = {3'd0, trim3};
        7'h0c:   read_data = {5'd0, slip};
        7'h0d:   read_data = errors;
        7'h0e:   read_data = scan_strobe_start;
        7'h0f:   read_data = scan_strobe_stride;
        7'h10:   read_data = scan_thr_start;
        7'h11:   read_data = scan_thr_stride;
        7'h12:   read_data = cycles_low;
        7'h13:   read_data = cycles_high;
        7'h14:   read_data = status_high;
        7'h15:   read_data = drift_limit;
        7'h16:   read_data = {7'd0, drift_monitor};
        default: read_data = 8'd0;
      endcase
    end
  end

endmodule
