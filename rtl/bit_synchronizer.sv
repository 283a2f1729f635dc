// Two-flop synchroniser

// Each bit is synchronised on its own, so a bus must change one bit at a time
// (Gray code) or be held steady for longer than two destination cycles.
module bit_synchronizer #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] source,
  output logic [WIDTH-1:0] destination
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first       <= '0;
      destination <= '0;
    end else begin
      first       <= source;
      destination <= first;
    end
  end

endmodule
