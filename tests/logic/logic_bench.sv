`timescale 1ns/1ps
// Self-checking bench of the logic around a behavioural DAC and comparator, from the model's cases.
module logic_bench;

  localparam int    CAL_EDGES = 426;     // rising clk edges from rst_n rising to cal_done
  localparam real   UNIT      = 4.0;     // uA
  localparam real   CAL_UNIT  = 0.5;     // uA
  localparam int    NAMED_CASES = 9;     // cases with checks of their own below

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
  real noise [15][2][6];         // uA, by cell, side and step of each decision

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
  // The controller's cell, side and step hold from the edge that launches a trial
  // code to the edge that reads its decision, so they select its noise.
  int unsigned noise_seed = 7;

  always @(posedge clk) begin
    logic decision;
    real input_ua;
    if (cmp_en) begin
      input_ua = differential(driver_u, driver_b, driver_sp, driver_cal) + offset;
      if (dut.calibration.step_q != 3'd0)
        input_ua += noise[int'(dut.calibration.cell_q)][int'(dut.calibration.side_q)]
                         [int'(dut.calibration.step_q) - 1];
      decision = input_ua < 0.0;
    end else begin
      decision = $urandom(noise_seed) & 1;
    end
    #4 cmp = decision;
  end

  // EXPECTED RESULTS
  int   expected_table [16];
  int   expected_outp [15];
  int   expected_outn [15];
  logic expected_error;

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

  // CASES FILE
  int cases_file;
  bit file_ok;

  task automatic read_label(string label);
    string found;
    if ($fscanf(cases_file, "%s", found) != 1 || found != label)
      file_ok = 1'b0;
  endtask

  // Icarus crashes on an array element as the output of a task, so these return.
  function automatic real read_real();
    real value;
    if ($fscanf(cases_file, "%f", value) != 1)
      file_ok = 1'b0;
    return value;
  endfunction

  function automatic int read_int();
    int value;
    if ($fscanf(cases_file, "%d", value) != 1)
      file_ok = 1'b0;
    return value;
  endfunction

  // Reads the next case into the behavioural DAC and the expected results, and
  // finds none at the end of the file.
  task automatic read_case(output bit found);
    string word;
    found = $fscanf(cases_file, "%s", word) == 1;
    if (!found)
      return;
    file_ok = (word == "case") && $fscanf(cases_file, "%s", case_name) == 1;

    read_label("cells_ua");
    foreach (cell_error[k]) cell_error[k] = read_real();
    read_label("binary_ua");
    foreach (binary_error[k]) binary_error[k] = read_real();
    read_label("spare_ua");
    spare_error = read_real();
    read_label("offset_ua");
    offset = read_real();
    read_label("noise_ua");
    for (int unary = 0; unary < 15; unary++)
      for (int side = 0; side < 2; side++)
        for (int decision = 0; decision < 6; decision++)
          noise[unary][side][decision] = read_real();

    read_label("outp");
    foreach (expected_outp[k]) expected_outp[k] = read_int();
    read_label("outn");
    foreach (expected_outn[k]) expected_outn[k] = read_int();
    read_label("table");
    foreach (expected_table[k]) expected_table[k] = read_int();
    read_label("cal_err");
    expected_error = (read_int() != 0);
  endtask

  task automatic run_case();
    int edges;
    calibrate(edges);
    check(edges == CAL_EDGES, $sformatf("cal_done after %0d rising edges, expected %0d", edges,
                                        CAL_EDGES));
    check_table();
    check_operation();
  endtask

  // A pulse in the middle of calibration must act at once.
  task automatic pulse_during_calibration();
    @(negedge clk);
    #7 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    repeat (200) @(posedge clk);
    #2 rst_n = 1'b0;
    #1;
    check(cal_done === 1'b0 && cmp_en === 1'b0 && u === '0 && b === '0 && cal === 7'd64,
          "reset did not act at once");
  endtask

  // NAMED CASES
  int named_cases = 0;

  task automatic check_review_step();
    check($signed(dut.error_table.entry_q[5]) == 0 && $signed(dut.error_table.entry_q[6]) == -8,
          "review case table step");
  endtask

  task automatic named_checks(logic previous_error);
    // One cell 1 LSB high: the table steps by -8 codes from its entry on. The
    // CALDAC midscale (cal = 64) already puts 0.5 uA on outp, so the crossings
    // sit half a code low and the searches end at -5 and +3. An offset of
    // several codes leaves the step as it is.
    if (case_name == "one-cell-high") begin
      named_cases++;
      check(found_outp[5] == -5 && found_outn[5] == 3, "review case searches");
      check_review_step();
    end else if (case_name == "one-cell-high-positive-offset" ||
                 case_name == "one-cell-high-negative-offset") begin
      named_cases++;
      check_review_step();

    end else if (case_name == "whole-code-errors") begin
      named_cases++;
      for (int k = 1; k < 16; k++) begin
        int sum;
        sum = 0;
        for (int m = 0; m < k; m++) sum += -2 * ((m % 3) - 1);
        check(expected_table[k] == sum && $signed(dut.error_table.entry_q[k]) == sum,
              $sformatf("entry %0d of whole-code errors is not %0d", k, sum));
      end

    end else if (case_name == "railed-by-offset" || case_name == "railed-by-one-cell") begin
      named_cases++;
      check(cal_err === 1'b1, "railed search did not set cal_err");

    end else if (case_name == "saturated-sum") begin
      named_cases++;
      check(cal_err === 1'b1 && $signed(dut.error_table.entry_q[4]) == -64 &&
            $signed(dut.error_table.entry_q[15]) == -64,
            $sformatf("sum not saturated, entry 15 is %0d", $signed(dut.error_table.entry_q[15])));

    // A second rst_n pulse clears the error and starts from an empty table.
    end else if (case_name == "restart-after-error") begin
      named_cases++;
      check(previous_error === 1'b1, "the case before does not end in an error");
      check(cal_err === 1'b0, "cal_err survived the restart");

    end else if (case_name == "restart-during-calibration") begin
      named_cases++;
    end
  endtask

  // CASES
  initial begin
    string path;
    string title;
    bit    found;
    logic  previous_error;

    path = "";
    void'($value$plusargs("cases=%s", path));
    cases_file = (path == "") ? 0 : $fopen(path, "r");
    case_name = "cases file";
    check(cases_file != 0, $sformatf("cannot open the cases file '%s' (+cases=PATH)", path));
    @(negedge clk);

    if (cases_file != 0 && $fgets(title, cases_file) > 0) begin
      forever begin
        previous_error = expected_error;
        read_case(found);
        if (!found)
          break;
        check(file_ok, "cases file garbled in this case");
        if (!file_ok)
          break;

        if (case_name == "restart-during-calibration")
          pulse_during_calibration();
        run_case();

        named_checks(previous_error);
      end
      $fclose(cases_file);
    end

    case_name = "cases file";
    check(named_cases == NAMED_CASES, $sformatf("%0d of the %0d named cases found", named_cases,
                                               NAMED_CASES));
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
