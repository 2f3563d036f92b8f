`timescale 1ns/1ps
// Logic with one input and one output vector for ngspice d_cosim.
module azocaldac_cosim (
  input  logic [10:0] in_bus,
  output logic [29:0] out_bus
);

  azocaldac_logic logic_core (
    .clk      (in_bus[0]),
    .rst_n    (in_bus[1]),
    .cmp      (in_bus[2]),
    .data     (in_bus[10:3]),
    .u        (out_bus[29:15]),
    .b        (out_bus[14:11]),
    .sp       (out_bus[10]),
    .cal      (out_bus[9:3]),
    .cmp_en   (out_bus[2]),
    .cal_done (out_bus[1]),
    .cal_err  (out_bus[0])
  );

endmodule
