// Error look-up table of fifteen signed CALDAC codes, entry 0 fixed at zero.
module azocaldac_table (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              write,
  input  logic [3:0]        write_index,
  input  logic signed [6:0] write_value,
  input  logic [3:0]        read_index,
  output logic signed [6:0] read_value
);

  logic [15:1][6:0] entry_q;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      entry_q <= '0;
    end else if (write && write_index != 4'd0) begin
      entry_q[write_index] <= write_value;
    end
  end

  assign read_value = (read_index == 4'd0) ? 7'sd0 : entry_q[read_index];

endmodule
