`timescale 1ns/1ps
// Reset test: outputs must be known from reset assertion on, with unknown data.
module reset_test;

  logic        clk = 1'b0;
  logic        rst_n;                    // unknown at power-up
  logic [7:0]  data;                     // unknown until late in calibration
  logic        cmp;
  logic [14:0] u;
  logic [3:0]  b;
  logic        sp;
  logic [6:0]  cal;
  logic        cmp_en;
  logic        cal_done;
  logic        cal_err;

  azocaldac_logic dut (.*);

  always #10 clk = ~clk;

  // OUTPUT WATCH
  logic [29:0] outputs;
  logic [29:0] unknown = '0;             // output bits ever seen at X or Z
  logic        watching = 1'b0;
  int          samples = 0;

  assign outputs = {u, b, sp, cal, cmp_en, cal_done, cal_err};

  always @(outputs or watching) begin
    if (watching) begin
      for (int k = 0; k < 30; k++)
        if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
          unknown[k] = 1'b1;
    end
  end

  always @(negedge clk) begin
    if (watching) begin
      samples++;
      for (int k = 0; k < 30; k++)
        if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
          unknown[k] = 1'b1;
    end
  end

  // Comparator decisions are known but arbitrary.
  int unsigned seed = 11;
  always @(posedge clk) #4 cmp = $urandom(seed) & 1;

  initial begin
    // Power-up with the clock running and every input unknown.
    #95 rst_n = 1'b0;
    #1 watching = 1'b1;
    repeat (10) @(posedge clk);

    // Release between edges, then calibrate with data still unknown.
    #7 rst_n = 1'b1;
    repeat (300) @(posedge clk);

    // Known data before the table comes into use.
    @(negedge clk) data = 8'd0;
    while (cal_done !== 1'b1 && samples < 1000)
      @(negedge clk) data = data + 8'd37;
    repeat (20) @(posedge clk);

    // A second reset in operation.
    #3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (20) @(posedge clk);

    if (samples < 400 || cal_done !== 1'b0) begin
      $display("FAIL reset test ran %0d samples, cal_done %b", samples, cal_done);
      $display("reset_unknowns = %0d", 30);
    end else begin
      for (int k = 0; k < 30; k++)
        if (unknown[k]) $display("FAIL out_bus bit %0d was unknown", k);
      $display("samples = %0d", samples);
      $display("reset_unknowns = %0d", $countones(unknown));
    end
    $finish;
  end

endmodule
