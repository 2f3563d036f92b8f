// Thermometer decoder for the unary cells.
module azocaldac_thermometer (
  input  logic [3:0]  count,
  output logic [14:0] cells   // cells 0 .. count-1 on
);

  always_comb begin
    for (int k = 0; k < 15; k++) begin
      cells[k] = (k < count);
    end
  end

endmodule
