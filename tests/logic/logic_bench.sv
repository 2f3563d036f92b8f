`timescale 1ns/1ps
// Self-checking bench of the logic around a behavioural DAC and comparator.
module logic_bench;

  localparam int    CAL_EDGES = 426;     // rising clk edges from rst_n rising to cal_done
  localparam real   UNIT      = 4.0;     // uA
  localparam real   CAL_UNIT  = 0.5;     // uA

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  data = '0;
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

  // BEHAVIOURAL DAC
  real cell_error [15];          // uA, unary cells
  real binary_error [4];         // uA, binary cells
  real spare_error;              // uA
  real offset;                   // uA, positive when outp looks larger

  logic [14:0] driver_u;
  logic [3:0]  driver_b;
  logic        driver_sp;
  logic [6:0]  driver_cal;

  // The drivers take their inputs on the falling edge.
  always @(negedge clk) begin
    driver_u   <= u;
    driver_b   <= b;
    driver_sp  <= sp;
    driver_cal <= cal;
  end

  // outp minus outn in uA
  function automatic real differential(input logic [14:0] cells, input logic [3:0] binary,
                                       input logic spare, input logic [6:0] caldac);
    real total;
    total = 0.0;
    for (int k = 0; k < 15; k++)
      total += (cells[k] ? 1.0 : -1.0) * (16.0 * UNIT + cell_error[k]);
    for (int k = 0; k < 4; k++)
      total += (binary[k] ? 1.0 : -1.0) * ((2.0 ** k) * UNIT + binary_error[k]);
    total += (spare ? 1.0 : -1.0) * (UNIT + spare_error);
    for (int k = 0; k < 7; k++)
      total += (caldac[k] ? 1.0 : -1.0) * (2.0 ** k) * CAL_UNIT;
    return total;
  endfunction

  // COMPARATOR
  // The latch evaluates on every rising edge and resolves 4 ns later. With the
  // preamp disabled its decision is random, to catch a read outside calibration.
  int unsigned noise_seed = 7;

  always @(posedge clk) begin
    logic decision;
    if (cmp_en)
      decision = (differential(driver_u, driver_b, driver_sp, driver_cal) + offset) < 0.0;
    else
      decision = $urandom(noise_seed) & 1;
    #4 cmp = decision;
  end

  // REFERENCE MODEL
  int expected_table [16];
  int expected_outp [15];
  int expected_outn [15];
  logic expected_error;

  function automatic logic [14:0] others_on_outp(input int unary);
    logic [14:0] cells;
    cells = '0;
    for (int k = 1; k <= 7; k++)
      cells[(unary + k) % 15] = 1'b1;
    return cells;
  endfunction

  // Largest code whose decision is 1, the result of a monotonic 6-bit search.
  function automatic int search(input int unary, input logic on_outn);
    logic [14:0] cells;
    cells = others_on_outp(unary);
    cells[unary] = !on_outn;
    for (int code = 31; code > -32; code--) begin
      if ((differential(cells, {4{on_outn}}, on_outn, 7'(code + 64)) + offset) < 0.0)
        return code;
    end
    return -32;
  endfunction

  task automatic build_expected();
    int sum = 0;
    expected_error = 1'b0;
    expected_table[0] = 0;
    for (int unary = 0; unary < 15; unary++) begin
      expected_outp[unary] = search(unary, 1'b0);
      expected_outn[unary] = search(unary, 1'b1);
      if (expected_outp[unary] == -32 || expected_outp[unary] == 31 ||
          expected_outn[unary] == -32 || expected_outn[unary] == 31)
        expected_error = 1'b1;
      sum += expected_outp[unary] - expected_outn[unary];
      if (sum > 63 || sum < -63)
        expected_error = 1'b1;
      expected_table[unary + 1] = (sum > 63) ? 63 : (sum < -64) ? -64 : sum;
    end
  endtask

  // CHECKING
  int failures = 0;
  int checks = 0;
  string case_name;

  task automatic check(logic condition, string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", case_name, message);
    end
  endtask

  // Search results as the logic finishes each pair, taken from the controller.
  int found_outp [15];
  int found_outn [15];
  int pairs_seen;

  always @(posedge clk) begin
    if (rst_n && dut.calibration.table_write) begin
      found_outp[dut.calibration.cell_q] = int'(dut.calibration.held_q) - 32;
      found_outn[dut.calibration.cell_q] = int'(dut.calibration.decided) - 32;
      pairs_seen++;
    end
  end

  // Calibration pattern: two-cycle steps, legal splits, both searches alike.
  logic        calibrating = 1'b0;
  int          edge_count;
  logic [14:0] previous_u;
  logic [3:0]  previous_b;
  logic        previous_sp;
  logic [6:0]  previous_cal;
  int          pattern_errors;
  logic [14:0] others_seen [15];         // other cells in search P, by cell

  always @(negedge clk) begin
    if (calibrating && edge_count >= 5 && edge_count < CAL_EDGES - 1) begin
      if ({u, b, sp, cal} != {previous_u, previous_b, previous_sp, previous_cal} &&
          edge_count % 2 != 1)
        pattern_errors++;
      if ((b != 4'b0000 && b != 4'b1111) || sp != b[0] || !cmp_en)
        pattern_errors++;
      if ($countones(u) != ((b == 4'b0000) ? 8 : 7))
        pattern_errors++;
      if (cal < 7'd32 || cal > 7'd95)
        pattern_errors++;
      if (b == 4'b0000) begin
        others_seen[dut.calibration.cell_q] = u & ~(15'd1 << dut.calibration.cell_q);
        if (!u[dut.calibration.cell_q])
          pattern_errors++;
      end else if (u !== others_seen[dut.calibration.cell_q]) begin
        pattern_errors++;
      end
    end
    {previous_u, previous_b, previous_sp, previous_cal} = {u, b, sp, cal};
  end

  always @(posedge clk) edge_count++;

  // Random data while the table is built, to show it is ignored.
  always @(negedge clk) begin
    if (calibrating && !cal_done)
      data = $urandom(noise_seed);
  end

  task automatic calibrate(output int edges);
    pairs_seen = 0;
    pattern_errors = 0;
    build_expected();
    @(negedge clk);
    #3 rst_n = 1'b0;
    #40;
    check(cal_done === 1'b0 && cal_err === 1'b0 && cmp_en === 1'b0 && u === '0 && cal === 7'd64,
          "outputs not at their reset values");
    @(negedge clk);
    #3 rst_n = 1'b1;
    edge_count = 0;
    calibrating = 1'b1;
    while (cal_done !== 1'b1 && edge_count < 600)
      @(posedge clk) #1;
    edges = edge_count;
    calibrating = 1'b0;
  endtask

  task automatic check_table();
    check(pairs_seen == 15, $sformatf("%0d search pairs finished, 15 expected", pairs_seen));
    check(pattern_errors == 0, $sformatf("%0d faults in the calibration pattern", pattern_errors));
    check(cal_err === expected_error, $sformatf("cal_err %b, expected %b", cal_err, expected_error));
    for (int unary = 0; unary < 15; unary++) begin
      check(found_outp[unary] == expected_outp[unary] && found_outn[unary] == expected_outn[unary],
            $sformatf("cell %0d searches ended at %0d and %0d, expected %0d and %0d", unary,
                      found_outp[unary], found_outn[unary], expected_outp[unary], expected_outn[unary]));
    end
    for (int k = 1; k < 16; k++) begin
      check($signed(dut.error_table.entry_q[k]) == expected_table[k],
            $sformatf("entry %0d is %0d, expected %0d", k, $signed(dut.error_table.entry_q[k]),
                      expected_table[k]));
    end
  endtask

  // Every code in a scrambled order; outputs follow data by two rising edges.
  task automatic check_operation();
    logic [7:0] codes [256];
    logic [7:0] sent [$];
    foreach (codes[k]) codes[k] = 8'(k);
    for (int k = 255; k > 0; k--) begin
      int other;
      logic [7:0] swap;
      other = $urandom(noise_seed) % (k + 1);
      swap = codes[k];
      codes[k] = codes[other];
      codes[other] = swap;
    end
    sent.delete();
    for (int k = 0; k < 256 + 2; k++) begin
      @(negedge clk);
      if (k >= 2) begin
        logic [7:0] code = sent.pop_front();
        int entry = expected_table[code[7:4]];
        logic [14:0] cells = '0;
        for (int m = 0; m < 15; m++) cells[m] = (m < code[7:4]);
        check(u === cells && b === code[3:0] && sp === 1'b0 && cal === 7'(entry + 64),
              $sformatf("code %0d gives u %b b %b sp %b cal %0d, expected cal %0d", code, u, b, sp,
                        cal, entry + 64));
        check(cmp_en === 1'b0 && cal_done === 1'b1 && cal_err === expected_error,
              $sformatf("flags cmp_en %b cal_done %b cal_err %b in operation", cmp_en, cal_done,
                        cal_err));
      end
      if (k < 256) begin
        data = codes[k];
        sent.push_back(codes[k]);
      end
    end
  endtask

  task automatic clear_errors();
    foreach (cell_error[k]) cell_error[k] = 0.0;
    foreach (binary_error[k]) binary_error[k] = 0.0;
    spare_error = 0.0;
    offset = 0.0;
  endtask

  task automatic run_case(string name);
    int edges;
    case_name = name;
    calibrate(edges);
    check(edges == CAL_EDGES, $sformatf("cal_done after %0d rising edges, expected %0d", edges,
                                        CAL_EDGES));
    check_table();
    check_operation();
  endtask

  // CASES
  initial begin
    clear_errors();
    @(negedge clk);
    run_case("ideal");

    // One cell 1 LSB high: the table steps by -8 codes from its entry on. The
    // CALDAC midscale (cal = 64) already puts 0.5 uA on outp, so the crossings
    // sit half a code low and the searches end at -5 and +3.
    clear_errors();
    cell_error[5] = 4.0;
    run_case("one cell 1 LSB high");
    check(found_outp[5] == -5 && found_outn[5] == 3, "review case searches");
    check($signed(dut.error_table.entry_q[5]) == 0 && $signed(dut.error_table.entry_q[6]) == -8,
          "review case table step");

    // Offset of several codes with whole-code errors leaves the table unchanged.
    offset = 7.3;
    run_case("one cell 1 LSB high with offset");
    check($signed(dut.error_table.entry_q[5]) == 0 && $signed(dut.error_table.entry_q[6]) == -8,
          "offset moved the table step");
    offset = -11.6;
    run_case("one cell 1 LSB high with negative offset");

    // Spread of every cell and of the reference, with an offset.
    clear_errors();
    foreach (cell_error[k]) cell_error[k] = 2.9 * $sin(1.7 * k + 0.4);
    foreach (binary_error[k]) binary_error[k] = 0.15 * (k - 1.5);
    spare_error = -0.11;
    offset = -5.2;
    run_case("spread and offset");

    // Known table with whole-code errors.
    clear_errors();
    foreach (cell_error[k]) cell_error[k] = (k % 3) - 1.0;
    offset = 2.45;
    run_case("whole-code errors");
    for (int k = 1; k < 16; k++) begin
      int sum;
      sum = 0;
      for (int m = 0; m < k; m++) sum += -2 * ((m % 3) - 1);
      check(expected_table[k] == sum, $sformatf("reference model entry %0d", k));
    end

    // Large offset rails both searches of every cell.
    clear_errors();
    offset = 40.0;
    run_case("railed by offset");
    check(cal_err === 1'b1, "railed search did not set cal_err");

    // One cell far off rails one search.
    clear_errors();
    cell_error[9] = -40.0;
    offset = 0.3;
    run_case("railed by one cell");
    check(cal_err === 1'b1, "railed search did not set cal_err");

    // Running sum beyond the table range saturates.
    clear_errors();
    foreach (cell_error[k]) cell_error[k] = 8.0;
    offset = 0.7;
    run_case("saturated sum");
    check(cal_err === 1'b1 && $signed(dut.error_table.entry_q[4]) == -64 &&
          $signed(dut.error_table.entry_q[15]) == -64,
          $sformatf("sum not saturated, entry 15 is %0d", $signed(dut.error_table.entry_q[15])));

    // A second rst_n pulse clears the error and starts from an empty table.
    clear_errors();
    cell_error[0] = -2.0;
    cell_error[14] = 3.0;
    offset = -1.3;
    run_case("restart after an error");
    check(cal_err === 1'b0, "cal_err survived the restart");

    // A pulse in the middle of calibration restarts it.
    case_name = "restart during calibration";
    @(negedge clk);
    #7 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    repeat (200) @(posedge clk);
    #2 rst_n = 1'b0;
    #1;
    check(cal_done === 1'b0 && cmp_en === 1'b0 && u === '0 && b === '0 && cal === 7'd64,
          "reset did not act at once");
    clear_errors();
    cell_error[3] = 4.0;
    run_case("restart during calibration");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("FAIL watchdog: bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
