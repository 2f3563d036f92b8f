// Power-up calibration by two successive-approximation searches of the CALDAC for every unary cell.
module azocaldac_calibration (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              cmp,
  output logic [14:0]       launch_u,      // driver inputs for the coming cycle
  output logic [3:0]        launch_b,
  output logic              launch_sp,
  output logic [6:0]        launch_cal,
  output logic              operate,       // coming cycle carries data
  output logic              table_write,
  output logic [3:0]        table_index,
  output logic signed [6:0] table_value,
  output logic              cmp_en,
  output logic              cal_done,
  output logic              cal_err
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] START  = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] FINISH = 3'd3;
  localparam logic [2:0] DONE   = 3'd4;

  localparam logic [5:0]  MIDSCALE = 6'b100000;
  localparam logic [14:0] OTHERS_ON_OUTP = 15'b000_0000_1111_1110;  // cells j+1 .. j+7

  // STATE
  logic [2:0]         state_q, state_d;
  logic               phase_q, phase_d;    // low on the first edge of a step
  logic [3:0]         cell_q, cell_d;
  logic               side_q, side_d;      // 0: cell on outp, 1: cell on outn
  logic [2:0]         step_q, step_d;      // 0: set-up, 1 .. 6: bits 5 .. 0
  logic [5:0]         code_q, code_d;      // search code c + 32
  logic [5:0]         held_q, held_d;      // result of the outp search
  logic signed [10:0] sum_q, sum_d;
  logic               error_d;

  logic [2:0]         bit_index;
  logic [5:0]         decided;             // code with the present decision
  logic signed [6:0]  correction;
  logic [29:0]        rotated;

  // NEXT STATE
  always_comb begin
    state_d     = state_q;
    phase_d     = phase_q;
    cell_d      = cell_q;
    side_d      = side_q;
    step_d      = step_q;
    code_d      = code_q;
    held_d      = held_q;
    sum_d       = sum_q;
    error_d     = cal_err;
    table_write = 1'b0;

    bit_index = 3'd6 - step_q;
    decided   = code_q;
    if (step_q != 3'd0) begin
      decided[bit_index] = cmp;
    end
    correction = $signed({1'b0, held_q}) - $signed({1'b0, decided});

    if (state_q != DONE) begin
      phase_d = ~phase_q;
    end

    case (state_q)
      IDLE: begin
        if (!phase_q) begin
          state_d = START;
        end
      end

      START: begin
        if (!phase_q) begin
          state_d = SEARCH;
          cell_d  = 4'd0;
          side_d  = 1'b0;
          step_d  = 3'd0;
          code_d  = MIDSCALE;
        end
      end

      SEARCH: begin
        if (!phase_q) begin
          if (step_q == 3'd0) begin
            step_d = 3'd1;
          end else if (step_q != 3'd6) begin
            code_d                   = decided;
            code_d[bit_index - 3'd1] = 1'b1;
            step_d                   = step_q + 3'd1;
          end else begin
            // search finished
            if (decided == 6'd0 || decided == 6'd63) begin
              error_d = 1'b1;
            end
            step_d = 3'd0;
            code_d = MIDSCALE;

            if (!side_q) begin
              held_d = decided;
              side_d = 1'b1;
            end else begin
              sum_d       = sum_q + {{4{correction[6]}}, correction};
              table_write = 1'b1;
              if (sum_d > 11'sd63 || sum_d < -11'sd63) begin
                error_d = 1'b1;
              end
              side_d = 1'b0;
              if (cell_q == 4'd14) begin
                state_d = FINISH;
              end else begin
                cell_d = cell_q + 4'd1;
              end
            end
          end
        end
      end

      FINISH: state_d = DONE;

      default: state_d = DONE;
    endcase
  end

  // TABLE WRITE
  assign table_index = cell_q + 4'd1;

  always_comb begin
    if (sum_d > 11'sd63) begin
      table_value = 7'sd63;
    end else if (sum_d < -11'sd64) begin
      table_value = -7'sd64;
    end else begin
      table_value = sum_d[6:0];
    end
  end

  // CALIBRATION PATTERN
  assign rotated = {OTHERS_ON_OUTP, OTHERS_ON_OUTP} << cell_d;

  always_comb begin
    if (state_d == SEARCH) begin
      launch_u   = rotated[29:15] | ({14'd0, ~side_d} << cell_d);
      launch_b   = {4{side_d}};
      launch_sp  = side_d;
      launch_cal = {1'b0, code_d} + 7'd32;
    end else begin
      launch_u   = '0;
      launch_b   = '0;
      launch_sp  = 1'b0;
      launch_cal = 7'd64;
    end
  end

  assign operate = (state_d == DONE);

  // REGISTERS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state_q  <= IDLE;
      phase_q  <= 1'b0;
      cell_q   <= '0;
      side_q   <= 1'b0;
      step_q   <= '0;
      code_q   <= MIDSCALE;
      held_q   <= '0;
      sum_q    <= '0;
      cmp_en   <= 1'b0;
      cal_done <= 1'b0;
      cal_err  <= 1'b0;
    end else begin
      state_q  <= state_d;
      phase_q  <= phase_d;
      cell_q   <= cell_d;
      side_q   <= side_d;
      step_q   <= step_d;
      code_q   <= code_d;
      held_q   <= held_d;
      sum_q    <= sum_d;
      cmp_en   <= (state_d == START || state_d == SEARCH);
      cal_done <= (state_d == DONE);
      cal_err  <= error_d;
    end
  end

endmodule
