// Reset synchroniser

// Assert asynchronously, release on the second clock edge. A stopped clock keeps
// its domain in reset until the clock returns.
module reset_synchronizer (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stages <= 2'b00;
    else        stages <= {stages[0], 1'b1};
  end

  assign rst_n_sync = stages[1];

endmodule
