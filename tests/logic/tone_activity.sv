`timescale 1ns/1ps
// Full-scale tone through the logic after calibration, dumped for its switching activity.
module tone_activity;

  localparam int  RECORDS     = 4;
  localparam int  SAMPLES     = 128;
  localparam int  TONE_BIN    = 13;
  localparam int  CAL_TIMEOUT = 1000;   // clk cycles
  localparam real PI          = 3.14159265358979;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  data = 8'd128;
  logic        cmp = 1'b0;
  logic [14:0] u;
  logic [3:0]  b;
  logic        sp;
  logic [6:0]  cal;
  logic        cmp_en;
  logic        cal_done;
  logic        cal_err;

  azocaldac_logic dut (.*);

  always #10 clk = ~clk;

  // COMPARATOR
  // The decisions follow a fixed pattern, one bit a clock cycle while cmp_en
  // is high. This pattern keeps every search off the rails and spreads the
  // table entries, so cal switches with the tone.
  logic [15:0] pattern = 16'b1001_1100_0110_0011;

  always @(posedge clk) begin
    if (cmp_en === 1'b1) begin
      #4 cmp = pattern[15];
      pattern = {pattern[14:0], pattern[15]};
    end
  end

  // TONE
  function automatic logic [7:0] tone_code(input int n);
    real phase;
    phase = 2.0 * PI * TONE_BIN * n / SAMPLES + 1.965 * PI / 256.0;
    return 8'(int'(127.5 + 127.5 * $sin(phase)));
  endfunction

  function automatic logic [14:0] thermometer(input logic [3:0] count);
    for (int k = 0; k < 15; k++)
      thermometer[k] = (k < count);
  endfunction

  // STIMULUS
  string       vcd;
  int          cycles = 0;
  int          mismatches = 0;
  logic [7:0]  previous;                // set one falling edge ago
  logic [7:0]  older;                   // set two falling edges ago

  initial begin
    if (!$value$plusargs("vcd=%s", vcd))
      vcd = "tone_activity.vcd";

    // reset and calibration
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    while (cal_done !== 1'b1 && cycles < CAL_TIMEOUT) begin
      @(negedge clk);
      cycles++;
    end
    if (cal_done !== 1'b1) begin
      $display("FAIL: cal_done did not rise within %0d cycles", CAL_TIMEOUT);
      $finish;
    end
    $display("calibration_cycles = %0d", cycles);
    $display("cal_err = %b", cal_err);

    // Data changes on the falling edge, and each sample reaches the outputs
    // by the second falling edge after it is set.
    $dumpfile(vcd);
    $dumpvars(0, dut);
    for (int n = 0; n <= RECORDS * SAMPLES; n++) begin
      if (n >= 2) begin
        if ({u, b, sp} !== {thermometer(older[7:4]), older[3:0], 1'b0} || $isunknown(cal)) begin
          if (mismatches < 10)
            $display("FAIL: sample %0d, code %0d gave u = %b, b = %b, sp = %b, cal = %b",
                     n - 2, older, u, b, sp, cal);
          mismatches++;
        end
      end
      if (n == RECORDS * SAMPLES)
        break;
      older    = previous;
      previous = tone_code(n % SAMPLES);
      data     = previous;
      @(negedge clk);
    end
    $dumpflush;

    $display("tone_cycles = %0d", RECORDS * SAMPLES);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
