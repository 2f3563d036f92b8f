// Driver logic of the DAC: calibration controller, error table and the sample path.
module azocaldac_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  data,
  input  logic        cmp,
  output logic [14:0] u,
  output logic [3:0]  b,
  output logic        sp,
  output logic [6:0]  cal,
  output logic        cmp_en,
  output logic        cal_done,
  output logic        cal_err
);

  logic              reset_n;
  logic [7:0]        data_q;

  logic [14:0]       launch_u;
  logic [3:0]        launch_b;
  logic              launch_sp;
  logic [6:0]        launch_cal;
  logic              operate;
  logic              table_write;
  logic [3:0]        table_index;
  logic signed [6:0] table_value;
  logic signed [6:0] correction;
  logic [14:0]       cells;

  // RESET RELEASE
  azocaldac_reset_sync reset_sync (
    .clk     (clk),
    .rst_n   (rst_n),
    .reset_n (reset_n)
  );

  // CALIBRATION
  azocaldac_calibration calibration (
    .clk         (clk),
    .reset_n     (reset_n),
    .cmp         (cmp),
    .launch_u    (launch_u),
    .launch_b    (launch_b),
    .launch_sp   (launch_sp),
    .launch_cal  (launch_cal),
    .operate     (operate),
    .table_write (table_write),
    .table_index (table_index),
    .table_value (table_value),
    .cmp_en      (cmp_en),
    .cal_done    (cal_done),
    .cal_err     (cal_err)
  );

  azocaldac_table error_table (
    .clk         (clk),
    .reset_n     (reset_n),
    .write       (table_write),
    .write_index (table_index),
    .write_value (table_value),
    .read_index  (data_q[7:4]),
    .read_value  (correction)
  );

  // SAMPLE PATH
  azocaldac_thermometer thermometer (
    .count (data_q[7:4]),
    .cells (cells)
  );

  // The CALDAC code leaves on the same edge as its sample, so the correction
  // switches with the main cells.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      data_q <= '0;
      u      <= '0;
      b      <= '0;
      sp     <= 1'b0;
      cal    <= 7'd64;
    end else begin
      data_q <= data;
      if (operate) begin
        u   <= cells;
        b   <= data_q[3:0];
        sp  <= 1'b0;
        cal <= {~correction[6], correction[5:0]};
      end else begin
        u   <= launch_u;
        b   <= launch_b;
        sp  <= launch_sp;
        cal <= launch_cal;
      end
    end
  end

endmodule
