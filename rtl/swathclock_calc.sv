// ----------------------------------------------------------------------------
// swathclock_calc.sv    bank law fit, anchor, prediction and pump trim
// ----------------------------------------------------------------------------

// Fixed point: u0, A2 and kt are Q16 (kt signed). Every quotient keeps at
// least 16 fractional bits, and the bank code, pump code and precharge level
// are rounded once, where they are made.

module swathclock_calc
  import swathclock_pkg::*;
(
  input  logic                  clk_logic,
  input  logic                  rst_n,

  input  logic                  start,
  input  logic [2:0]            command,
  input  logic                  abort,
  input  logic [COUNT_BITS-1:0] count_a,
  input  logic [COUNT_BITS-1:0] count_b,
  input  logic [4:0]            code,
  input  logic [REF_BITS-1:0]   ref_now,
  input  logic [REF_BITS-1:0]   ref_count,
  input  logic                  ref_changed,

  output logic                  busy,
  output logic                  done,
  output logic                  failed,
  output fail_t                 cause,
  output logic [4:0]            start_code,
  output logic [4:0]            target_code,

  output logic [REF_BITS-1:0]   ref_cal,
  output logic [23:0]           u0,
  output logic [23:0]           a2,
  output logic [24:0]           kt,
  output logic [7:0]            dc,

  output logic                  predicted,
  output logic [4:0]            predicted_code,
  output logic [3:0]            predicted_icp,
  output logic [1:0]            predicted_presel
);

  localparam logic [2:0] CMD_COARSE  = 3'd0;
  localparam logic [2:0] CMD_REFIT   = 3'd1;
  localparam logic [2:0] CMD_GAIN    = 3'd2;
  localparam logic [2:0] CMD_PREDICT = 3'd3;
  localparam logic [2:0] CMD_RENEW   = 3'd4;

  localparam int COARSE_TARGET = COUNT_FRACTION * COARSE_WINDOW;
  localparam int CODE_SHIFT    = 16 - 2 * LOG2_COARSE_TARGET;
  localparam int CODE_SHL      = CODE_SHIFT > 0 ? CODE_SHIFT : 0;
  localparam int CODE_SHR      = CODE_SHIFT < 0 ? -CODE_SHIFT : 0;
  localparam int FINE_SQUARE   = 2 * LOG2_FINE_TARGET;
  localparam int REFIT_SQUARE  = 2 * $clog2(COUNT_FRACTION * GAIN_WINDOW);

  typedef enum logic [4:0] {
    IDLE,
    C_CHECK, C_SQUARE_A, C_SQUARE_B, C_RATIO, C_CODE,
    R_SQUARE_A, R_SQUARE_B, R_UNIT, R_A2, R_REF, R_G, R_TRIM, R_COMMIT,
    G_CHECK, G_PRODUCT,
    P_REF2, P_CODE, P_SPAN, P_CENTRE, P_REF3, P_DEN, P_TRIM, P_ERROR, P_LEVEL,
    N_SQUARE, N_REF2, N_DEN, N_U0
  } step_t;

  step_t step;

  // ----------------------------------------------------------------------------
  // Working registers
  // ----------------------------------------------------------------------------

  logic [COUNT_BITS-1:0] held_a;
  logic [COUNT_BITS-1:0] held_b;
  logic [4:0]            held_code;
  logic [REF_BITS-1:0]   held_ref;
  logic                  stale;
  logic                  renewal;
  logic [23:0]           u0_use;

  logic [27:0]           square_a;
  logic [27:0]           square_b;
  logic [15:0]           ratio;
  logic [23:0]           unit_new;
  logic [23:0]           u0_new;
  logic [23:0]           a2_new;
  logic [21:0]           ref_square;
  logic [32:0]           ref_cube;
  logic [47:0]           denominator;
  logic [47:0]           g_anchor;
  logic [47:0]           g_new;
  logic [47:0]           n_trim;
  logic [25:0]           k_new;
  logic [4:0]            code_new;
  logic [16:0]           error_abs;
  logic                  error_negative;
  logic [31:0]           span;
  logic [31:0]           error_scaled;

  // ----------------------------------------------------------------------------
  // ALU
  // ----------------------------------------------------------------------------

  logic        alu_start;
  logic        alu_divide;
  logic [47:0] alu_a;
  logic [47:0] alu_b;
  logic [31:0] alu_low;
  logic [5:0]  alu_steps;
  logic        alu_busy;
  logic        alu_done;
  logic [71:0] alu_product;
  logic [31:0] alu_quotient;
  logic        alu_overflow;
  logic        issued;
  logic        result;

  assign result = issued && alu_done;

  swathclock_alu alu (
    .clk_logic (clk_logic),
    .rst_n     (rst_n),
    .start     (alu_start),
    .divide    (alu_divide),
    .a         (alu_a),
    .b         (alu_b),
    .low       (alu_low),
    .steps     (alu_steps),
    .busy      (alu_busy),
    .done      (alu_done),
    .product   (alu_product),
    .quotient  (alu_quotient),
    .overflow  (alu_overflow)
  );

  // ----------------------------------------------------------------------------
  // Rounding at the outputs
  // ----------------------------------------------------------------------------

  function automatic logic [4:0] nearest_code(input logic signed [25:0] k_q16);
    logic signed [25:0] k_rounded;
    k_rounded = (k_q16 + 26'sd32768) >>> 16;
    return k_rounded < 0 ? 5'd0 : k_rounded > 16 ? 5'd16 : 5'(k_rounded);
  endfunction

  logic signed [25:0] k_signed;
  logic signed [25:0] centre_shift;
  logic signed [25:0] k_centre;
  logic [4:0]         code_nearest;
  logic [4:0]         code_rounded;

  // the band centre lies off the counted level, so the code is chosen
  // from the target's place relative to the centre
  assign k_signed     = $signed(k_new);
  assign centre_shift = $signed({2'b00, alu_product[47:24]});
  assign k_centre     = CENTRE_BELOW ? k_signed - centre_shift : k_signed + centre_shift;
  assign code_nearest = nearest_code(k_signed);
  assign code_rounded = nearest_code(k_centre);

  logic signed [25:0] code_error;
  assign code_error = k_signed - $signed(26'(code_rounded) << 16);

  // dividend split for a quotient of q bits
  function automatic logic [79:0] split(input logic [79:0] dividend, input int q);
    logic [47:0] high;
    logic [31:0] low;
    high = 48'(dividend >> q);
    low  = 32'(dividend << (32 - q));
    return {high, low};
  endfunction

  logic [27:0] square_difference;
  logic [79:0] dividend;

  assign square_difference = square_a - square_b;
  assign u0_use            = renewal ? u0_new : u0;

  always_comb begin
    alu_divide = 1'b0;
    alu_a      = '0;
    alu_b      = '0;
    alu_low    = '0;
    alu_steps  = '0;
    dividend   = '0;

    case (step)
      C_SQUARE_A, R_SQUARE_A: begin
        alu_a = 48'(held_a);
        alu_b = 48'(held_a);
      end
      C_SQUARE_B, R_SQUARE_B: begin
        alu_a = 48'(held_b);
        alu_b = 48'(held_b);
      end
      N_SQUARE: begin
        alu_a = 48'(held_a);
        alu_b = 48'(held_a);
      end

      // Cu/C0 = (c0^2 - c16^2)/(16 c16^2), Q16
      C_RATIO: begin
        alu_divide = 1'b1;
        dividend   = 80'(square_difference) << 12;
        {alu_a, alu_low} = split(dividend, 16);
        alu_b      = 48'(square_b);
        alu_steps  = 6'd16;
      end

      // first code = ((c0/t)^2 - 1)/(Cu/C0)
      C_CODE: begin
        alu_divide = 1'b1;
        dividend   = (80'(square_a - 28'(COARSE_TARGET * COARSE_TARGET)) << CODE_SHL) >> CODE_SHR;
        {alu_a, alu_low} = split(dividend, 5);
        alu_b      = 48'(ratio);
        alu_steps  = 6'd5;
      end

      // u = C(k)/Cu = c(k+1)^2/(c(k)^2 - c(k+1)^2), Q16
      R_UNIT: begin
        alu_divide = 1'b1;
        dividend   = 80'(square_b) << 16;
        {alu_a, alu_low} = split(dividend, 24);
        alu_b      = 48'(square_difference);
        alu_steps  = 6'd24;
      end

      // A2 = (c(k)/t)^2 * u
      R_A2: begin
        alu_a = 48'(square_a);
        alu_b = 48'(unit_new);
      end

      R_REF, P_REF2, N_REF2: begin
        alu_a = 48'(held_ref);
        alu_b = 48'(held_ref);
      end

      R_G: begin
        alu_a = 48'(ref_square);
        alu_b = 48'(a2_new);
      end

      R_TRIM: begin
        alu_a = 48'(ref_square);
        alu_b = 48'(TRIM_P);
      end

      G_PRODUCT: begin
        alu_a = 48'(dc);
        alu_b = 48'(ref_cal);
      end

      // k = A2*(ref_cal/ref)^2 - u0, Q16
      P_CODE: begin
        alu_divide = 1'b1;
        dividend   = 80'(g_anchor);
        {alu_a, alu_low} = split(dividend, 24);
        alu_b      = 48'(ref_square);
        alu_steps  = 6'd24;
      end

      P_REF3: begin
        alu_a = 48'(ref_square);
        alu_b = 48'(held_ref);
      end

      P_DEN: begin
        alu_a = 48'(ref_cube);
        alu_b = 48'(dc);
      end

      // 2*(code + TRIM_BASE) = 2*TRIM_P*ref_cal^2/(dc*ref^3)
      P_TRIM: begin
        alu_divide = 1'b1;
        dividend   = 80'(n_trim) << 1;
        {alu_a, alu_low} = split(dividend, 7);
        alu_b      = denominator;
        alu_steps  = 6'd7;
      end

      P_SPAN: begin
        alu_a = 48'(u0_use) + (48'(code_nearest) << 16);
        alu_b = 48'(dc);
      end

      P_CENTRE: begin
        alu_a = 48'(span);
        alu_b = 48'(CENTRE_COEFF);
      end

      P_ERROR: begin
        alu_a = 48'(error_abs);
        alu_b = 48'(PRESEL_SCALE);
      end

      // levels between the counted level and the lock point, Q16
      P_LEVEL: begin
        alu_divide = 1'b1;
        dividend   = 80'(error_scaled) << 16;
        {alu_a, alu_low} = split(dividend, 20);
        alu_b      = 48'(span);
        alu_steps  = 6'd20;
      end

      N_DEN: begin
        alu_a = 48'(square_a);
        alu_b = 48'(ref_square);
      end

      // u0 = A2*(t*ref_cal/(c*ref))^2 - k, Q16
      N_U0: begin
        alu_divide = 1'b1;
        dividend   = 80'(g_anchor) << FINE_SQUARE;
        {alu_a, alu_low} = split(dividend, 24);
        alu_b      = denominator;
        alu_steps  = 6'd24;
      end

      default: ;
    endcase
  end

  assign alu_start = !issued && !alu_busy && !alu_done
                  && step != IDLE && step != C_CHECK && step != G_CHECK && step != R_COMMIT;

  logic signed [25:0] kt_new;
  logic signed [25:0] kt_rounded;

  assign kt_new     = $signed({2'b00, a2_new}) - $signed({2'b00, u0_new});
  assign kt_rounded = (kt_new + 26'sd32768) >>> 16;

  logic [6:0]         trim_twice;
  logic signed [8:0]  trim_code;

  assign trim_twice = alu_quotient[6:0];
  assign trim_code  = $signed({1'b0, 8'((8'(trim_twice) + 8'd1) >> 1)}) - 9'(TRIM_BASE);

  logic signed [23:0] level_q16;
  logic signed [23:0] level_rounded;
  logic [19:0]        level_step;

  assign level_step    = alu_quotient[19:0];
  assign level_q16     = error_negative ? (24'(PRESEL_MID) << 16) + 24'(level_step)
                                        : (24'(PRESEL_MID) << 16) - 24'(level_step);
  assign level_rounded = (level_q16 + 24'sd32768) >>> 16;

  logic [24:0] unit_minus_code;
  assign unit_minus_code = {1'b0, alu_quotient[23:0]} - (25'(held_code) << 16);

  // renewal against the anchor, in codes
  logic [24:0] renew_shift;
  logic [24:0] renew_limit;
  logic        renew_gross;

  assign renew_shift = unit_minus_code[23:0] >= u0 ? 25'(unit_minus_code[23:0] - u0)
                                                   : 25'(u0 - unit_minus_code[23:0]);
  assign renew_limit = 25'(RENEW_DRIFT_Q16)
                     + ((25'(u0) + (25'(held_code) << 16)) >> RENEW_SLACK_SHIFT);
  assign renew_gross = renew_shift > renew_limit;

  // ----------------------------------------------------------------------------
  // Programs
  // ----------------------------------------------------------------------------

  task automatic finish(input logic fail_flag, input fail_t fail_cause);
    step   <= IDLE;
    busy   <= 1'b0;
    done   <= 1'b1;
    failed <= fail_flag;
    cause  <= fail_cause;
  endtask

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      step             <= IDLE;
      issued           <= 1'b0;
      busy             <= 1'b0;
      done             <= 1'b0;
      failed           <= 1'b0;
      cause            <= FAIL_NONE;
      held_a           <= '0;
      held_b           <= '0;
      held_code        <= '0;
      held_ref         <= '0;
      stale            <= 1'b0;
      renewal          <= 1'b0;
      square_a         <= '0;
      square_b         <= '0;
      ratio            <= '0;
      unit_new         <= '0;
      u0_new           <= '0;
      a2_new           <= '0;
      g_new            <= '0;
      ref_square       <= '0;
      ref_cube         <= '0;
      denominator      <= '0;
      k_new            <= '0;
      code_new         <= '0;
      error_abs        <= '0;
      error_negative   <= 1'b0;
      span             <= '0;
      error_scaled     <= '0;
      start_code       <= 5'(SAFE_CODE);
      target_code      <= 5'(SAFE_CODE);
      ref_cal          <= 11'(REF_RESET);
      u0               <= '0;
      a2               <= '0;
      kt               <= '0;
      dc               <= '0;
      g_anchor         <= '0;
      n_trim           <= '0;
      predicted        <= 1'b0;
      predicted_code   <= 5'(SAFE_CODE);
      predicted_icp    <= 4'(SAFE_ICP);
      predicted_presel <= 2'(PRESEL_MID);
    end else begin
      done <= 1'b0;

      if (alu_start) issued <= 1'b1;
      if (alu_done)  issued <= 1'b0;

      if (ref_changed) begin
        predicted <= 1'b0;
        stale     <= 1'b1;
      end

      if (abort && step != IDLE) begin
        step   <= IDLE;
        busy   <= 1'b0;
        issued <= 1'b0;

      end else if (start && step == IDLE) begin
        held_a    <= count_a;
        held_b    <= count_b;
        held_code <= code;
        held_ref  <= command == CMD_RENEW ? ref_count : ref_now;
        renewal   <= command == CMD_RENEW;
        stale     <= ref_changed;
        busy      <= 1'b1;
        failed    <= 1'b0;
        cause     <= FAIL_NONE;
        case (command)
          CMD_COARSE:  step <= C_CHECK;
          CMD_REFIT:   step <= R_SQUARE_A;
          CMD_GAIN:    step <= G_CHECK;
          CMD_PREDICT: step <= P_REF2;
          default:     step <= N_SQUARE;
        endcase

      end else begin
        case (step)

          // ----------------------------------------------------------------------------
          // Coarse fit from codes 0 and 16
          // ----------------------------------------------------------------------------

          C_CHECK: begin
            if (held_a == '0 || held_b == '0)
              finish(1'b1, FAIL_ZERO_COUNT);
            else if ({1'b0, held_a} <= {1'b0, held_b} + (COUNT_BITS + 1)'(ORDER_MARGIN))
              finish(1'b1, FAIL_NOT_ORDERED);
            else if (held_a < COUNT_BITS'(COARSE_TARGET))
              finish(1'b1, FAIL_ABOVE_BANK);
            else if (held_b > COUNT_BITS'(COARSE_TARGET))
              finish(1'b1, FAIL_BELOW_BANK);
            else
              step <= C_SQUARE_A;
          end

          C_SQUARE_A: if (result) begin
            square_a <= alu_product[27:0];
            step     <= C_SQUARE_B;
          end

          C_SQUARE_B: if (result) begin
            square_b <= alu_product[27:0];
            step     <= C_RATIO;
          end

          C_RATIO: if (result) begin
            ratio <= alu_quotient[15:0];
            if (alu_overflow || alu_quotient[15:0] < 16'(CU_RATIO_MIN_Q16)
                             || alu_quotient[15:0] > 16'(CU_RATIO_MAX_Q16))
              finish(1'b1, FAIL_CU_RATIO);
            else
              step <= C_CODE;
          end

          C_CODE: if (result) begin
            start_code <= alu_quotient[4:0] > 5'(HIGH_CODE - 1) ? 5'(HIGH_CODE - 1)
                                                                : alu_quotient[4:0];
            finish(1'b0, FAIL_NONE);
          end

          // ----------------------------------------------------------------------------
          // Refit from the bracketing pair, anchor
          // ----------------------------------------------------------------------------

          R_SQUARE_A: if (result) begin
            square_a <= alu_product[27:0];
            step     <= R_SQUARE_B;
          end

          R_SQUARE_B: if (result) begin
            square_b <= alu_product[27:0];
            if (alu_product[27:0] >= square_a)
              finish(1'b1, FAIL_REFIT);
            else
              step <= R_UNIT;
          end

          R_UNIT: if (result) begin
            unit_new <= alu_quotient[23:0];
            u0_new   <= unit_minus_code[23:0];
            if (alu_overflow || unit_minus_code[24]
                || unit_minus_code[23:0] < (24'(U0_MIN) << 16)
                || unit_minus_code[23:0] > (24'(U0_MAX) << 16))
              finish(1'b1, FAIL_REFIT);
            else
              step <= R_A2;
          end

          R_A2: if (result) begin
            a2_new <= alu_product[REFIT_SQUARE +: 24];
            if (alu_product[71:REFIT_SQUARE + 24] != '0)
              finish(1'b1, FAIL_REFIT);
            else
              step <= R_REF;
          end

          R_REF: if (result) begin
            ref_square <= alu_product[21:0];
            step       <= R_G;
          end

          R_G: if (result) begin
            g_new <= alu_product[47:0];
            step  <= R_TRIM;
          end

          R_TRIM: if (result) begin
            n_trim <= alu_product[47:0];
            step   <= R_COMMIT;
          end

          R_COMMIT: begin
            ref_cal     <= held_ref;
            u0          <= u0_new;
            a2          <= a2_new;
            kt          <= 25'(kt_new);
            g_anchor    <= g_new;
            target_code <= kt_rounded < 0 ? 5'd0 : kt_rounded > 16 ? 5'd16 : 5'(kt_rounded);
            predicted   <= 1'b0;
            finish(1'b0, FAIL_NONE);
          end

          // ----------------------------------------------------------------------------
          // Gain from two levels, level 3 count in a, level 0 in b
          // ----------------------------------------------------------------------------

          G_CHECK: begin
            if (held_a <= held_b || held_a - held_b > COUNT_BITS'(GAIN_DC_MAX)) begin
              finish(1'b1, FAIL_GAIN);
            end else begin
              dc   <= 8'(held_a - held_b);
              step <= G_PRODUCT;
            end
          end

          G_PRODUCT: if (result) begin
            predicted <= 1'b0;
            if (alu_product[47:0] < 48'(GAIN_MIN) || alu_product[47:0] > 48'(GAIN_MAX))
              finish(1'b1, FAIL_GAIN);
            else
              finish(1'b0, FAIL_NONE);
          end

          // ----------------------------------------------------------------------------
          // Prediction for the present reference
          // ----------------------------------------------------------------------------

          P_REF2: if (result) begin
            ref_square <= alu_product[21:0];
            step       <= P_CODE;
          end

          P_CODE: if (result) begin
            k_new <= 26'(alu_quotient[23:0]) - 26'(u0_use);
            step  <= P_SPAN;
          end

          P_SPAN: if (result) begin
            span <= alu_product[31:0];
            step <= P_CENTRE;
          end

          P_CENTRE: if (result) begin
            code_new       <= code_rounded;
            error_negative <= code_error < 0;
            if (code_error > 26'sd65536 || code_error < -26'sd65536)
              error_abs <= 17'd65536;
            else
              error_abs <= code_error < 0 ? 17'(-code_error) : 17'(code_error);
            step <= P_REF3;
          end

          P_REF3: if (result) begin
            ref_cube <= alu_product[32:0];
            step     <= P_DEN;
          end

          P_DEN: if (result) begin
            denominator <= alu_product[47:0];
            step        <= P_TRIM;
          end

          P_TRIM: if (result) begin
            predicted_icp <= trim_code < 0 ? 4'd0 : trim_code > 9'sd15 ? 4'(ICP_MAX) : 4'(trim_code);
            step          <= P_ERROR;
          end

          P_ERROR: if (result) begin
            error_scaled <= alu_product[31:0];
            step         <= P_LEVEL;
          end

          P_LEVEL: if (result) begin
            predicted_code   <= code_new;
            predicted_presel <= level_rounded < 0 ? 2'd0 : level_rounded > 3 ? 2'd3 : 2'(level_rounded);
            predicted        <= !stale && !ref_changed;
            if (renewal) begin
              u0 <= u0_new;
              kt <= 25'($signed({2'b00, a2}) - $signed({2'b00, u0_new}));
            end
            finish(1'b0, FAIL_NONE);
          end

          // ----------------------------------------------------------------------------
          // Renewal of u0 from one count at the present code
          // ----------------------------------------------------------------------------

          N_SQUARE: if (result) begin
            square_a <= alu_product[27:0];
            if (held_a == '0)
              finish(1'b1, FAIL_REFIT);
            else
              step <= N_REF2;
          end

          N_REF2: if (result) begin
            ref_square <= alu_product[21:0];
            step       <= N_DEN;
          end

          N_DEN: if (result) begin
            denominator <= alu_product[47:0];
            step        <= N_U0;
          end

          N_U0: if (result) begin
            if (alu_overflow || unit_minus_code[24]
                || unit_minus_code[23:0] < (24'(U0_MIN) << 16)
                || unit_minus_code[23:0] > (24'(U0_MAX) << 16) || renew_gross) begin
              finish(1'b1, FAIL_REFIT);
            end else begin
              u0_new <= unit_minus_code[23:0];
              step   <= P_REF2;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
