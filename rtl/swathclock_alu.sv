// ----------------------------------------------------------------------------
// swathclock_alu.sv    sequential multiplier and divider
// ----------------------------------------------------------------------------

// Multiply: product = a*b[23:0] in 12 cycles, two multiplier bits a cycle.
// Divide: the dividend is high*2^steps + low[31:32-steps], and the quotient
// has `steps` bits. A high part not below the divisor saturates the quotient
// and sets overflow, which also covers a zero divisor.

module swathclock_alu (
  input  logic        clk_logic,
  input  logic        rst_n,
  input  logic        start,
  input  logic        divide,
  input  logic [47:0] a,
  input  logic [47:0] b,
  input  logic [31:0] low,
  input  logic [5:0]  steps,
  output logic        busy,
  output logic        done,
  output logic [71:0] product,
  output logic [31:0] quotient,
  output logic        overflow
);

  logic [49:0] high;
  logic [23:0] multiplier;
  logic [47:0] multiplicand;
  logic [47:0] divisor;
  logic [31:0] dividend;
  logic [5:0]  left;
  logic        dividing;

  logic [49:0] addend;
  logic [50:0] sum;
  logic [48:0] trial;
  logic [48:0] difference;

  assign addend     = (multiplier[0] ? {2'b00, multiplicand} : 50'd0)
                    + (multiplier[1] ? {1'b0, multiplicand, 1'b0} : 50'd0);
  assign sum        = {1'b0, high} + {1'b0, addend};
  assign trial      = {high[47:0], dividend[31]};
  assign difference = trial - {1'b0, divisor};

  assign product = {high[47:0], multiplier};

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      high         <= '0;
      multiplier   <= '0;
      multiplicand <= '0;
      divisor      <= '0;
      dividend     <= '0;
      quotient     <= '0;
      left         <= '0;
      dividing     <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      overflow     <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start && !busy) begin
        dividing     <= divide;
        multiplicand <= a;
        divisor      <= b;
        dividend     <= low;
        quotient     <= '0;
        overflow     <= 1'b0;
        busy         <= 1'b1;
        if (divide) begin
          high <= {2'b00, a};
          left <= steps;
          if (a >= b) begin
            quotient <= ~(32'hffff_ffff << steps);
            overflow <= 1'b1;
            busy     <= 1'b0;
            done     <= 1'b1;
          end
        end else begin
          high       <= '0;
          multiplier <= b[23:0];
          left       <= 6'd12;
        end

      end else if (busy) begin
        left <= left - 6'd1;
        if (left == 6'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end

        if (dividing) begin
          dividend <= {dividend[30:0], 1'b0};
          if (!difference[48]) begin
            high     <= {2'b00, difference[47:0]};
            quotient <= {quotient[30:0], 1'b1};
          end else begin
            high     <= {2'b00, trial[47:0]};
            quotient <= {quotient[30:0], 1'b0};
          end
        end else begin
          high       <= {1'b0, sum[50:2]};
          multiplier <= {sum[1:0], multiplier[23:2]};
        end
      end
    end
  end

endmodule
