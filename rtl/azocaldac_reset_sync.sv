// Reset synchroniser: asserts at once and releases on the second rising clock edge.
module azocaldac_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic reset_n
);

  logic first_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_q <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      first_q <= 1'b1;
      reset_n <= first_q;
    end
  end

endmodule
