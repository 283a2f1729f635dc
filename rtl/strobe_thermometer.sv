// Strobe thermometer decode

// Segment k of the strobe line loads it while on[k] is high. The outputs come
// straight from flip-flops, so a one-code step changes exactly one line input and
// the line never sees a decode glitch.
module strobe_thermometer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code,
  output logic [63:1] on
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      on <= '0;
    end else begin
      for (int segment = 1; segment < 64; segment++) on[segment] <= code >= segment;
    end
  end

endmodule
