// ----------------------------------------------------------------------------
// refclk.sv    reference buffer and reference divide-by-4
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module refclk_model (
  input  logic refin,
  output logic ref_buf,
  output logic clk_logic
);
  import swathclock_params::*;

  // The cell has no power-down pin. A bench can still set power_down to show
  // what the logic would see, and stopped records that it ever happened.
  logic power_down = 1'b0;
  logic stopped    = 1'b0;

  logic stage1;

  initial begin
    ref_buf   = 1'b0;
    stage1    = 1'b0;
    clk_logic = 1'b0;
  end

  always @(posedge power_down) stopped <= 1'b1;

  // buffer, transport delay
  always @(refin) begin
    if (!loaded) wait (loaded);
    ref_buf <= #(ref_delay_s * 1.0e9) (refin === 1'b1) && (power_down !== 1'b1);
  end

  // two TSPC stages
  always @(posedge ref_buf) stage1 <= ~stage1;
  always @(posedge stage1) clk_logic <= ~clk_logic;

endmodule
