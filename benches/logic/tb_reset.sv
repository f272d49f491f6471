// ----------------------------------------------------------------------------
// tb_reset.sv    unknown outputs of the logic after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_reset;

  logic        clk_logic = 1'b0;
  logic        rst_n     = 1'b1;
  logic        enable    = 1'b0;
  logic        standby   = 1'b0;
  logic        fb        = 1'b0;
  logic        ld        = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr  = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [15:0] bank;
  logic [3:0]  icp;
  logic        pre;
  logic [1:0]  presel;
  logic        hold;
  logic        ldclr;
  logic        pd_bias, pd_vco, pd_div, pd_cp, pd_pfd, pd_drv;
  logic        lock;

  swathclock_logic dut (.*);

  always #8.0 clk_logic = !clk_logic;

  // Every output is gathered into one vector. A bit counts once if it is
  // x or z at any of the looks below.
  localparam int WIDTH = 16 + 16 + 4 + 1 + 2 + 1 + 1 + 6 + 1;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;

  assign outputs = {reg_rdata, bank, icp, pre, presel, hold, ldclr,
                    pd_bias, pd_vco, pd_div, pd_cp, pd_pfd, pd_drv, lock};

  task automatic look();
    for (int i = 0; i < WIDTH; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  initial begin
    int count;

    // reset asserted before the first clock edge
    #3.0;
    rst_n = 1'b0;
    #1.0;
    look();
    repeat (4) @(posedge clk_logic);
    #1.0;
    look();

    // released, enable low, every register address read
    @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (8) @(posedge clk_logic);
    for (int address = 0; address < 16; address++) begin
      @(negedge clk_logic);
      reg_addr = 4'(address);
      @(negedge clk_logic);
      look();
    end
    repeat (32) @(posedge clk_logic);
    #1.0;
    look();

    count = 0;
    for (int i = 0; i < WIDTH; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
