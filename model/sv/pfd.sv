// ----------------------------------------------------------------------------
// pfd.sv    phase-frequency detector with two lock-window latches
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module pfd_model (
  input  logic ref_buf,
  input  logic fb,
  input  logic ldclr,
  input  logic pd,
  output logic up,
  output logic dn,
  output logic ld
);
  import swathclock_params::*;

  logic       up_set    = 1'b0;
  logic       dn_set    = 1'b0;
  logic       resetting = 1'b0;
  logic [1:0] latch     = 2'b00;
  logic       dirty_now = 1'b0;
  int         cycle     = 0;
  real        t_up;
  real        t_dn;
  real        t_first;
  real        phase_error_s = 0.0;
  event       both_set;

  wire powered   = (pd === 1'b0);
  wire recording = (ldclr === 1'b1);

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // $realtime is read into a real first, because inside a product the
  // 5.046 release of Verilator truncates it to whole nanoseconds.
  function automatic real now_s();
    real now;
    now = $realtime;
    return now * 1.0e-9;
  endfunction

  // ----------------------------------------------------------------------------
  // Flip-flops
  // ----------------------------------------------------------------------------

  // Edges that arrive while the reset is held are lost, as in the cell.
  always @(posedge ref_buf) begin
    if (powered && !resetting && !up_set) begin
      up_set = 1'b1;
      up = 1'b1;
      t_up = now_s();
      if (dn_set) pair();
      else t_first = t_up;
    end
  end

  always @(posedge fb) begin
    if (powered && !resetting && !dn_set) begin
      dn_set = 1'b1;
      dn = 1'b1;
      t_dn = now_s();
      if (up_set) pair();
      else t_first = t_dn;
    end
  end

  task automatic pair();
    resetting = 1'b1;
    phase_error_s = t_dn - t_up;
    if (phase_error_s > ld_window_s || phase_error_s < -ld_window_s) latch[recording] = 1'b1;
    cycle++;
    -> both_set;
  endtask

  // ----------------------------------------------------------------------------
  // Reset, gain and offset
  // ----------------------------------------------------------------------------

  // The measured gain and offset act on the pulse that ends last: the net
  // width up - dn becomes pfd_gain*(error - offset) within one reset width of
  // the offset and has unit slope beyond it.
  function automatic real stretch(input real error);
    real near;
    near = error - pfd_offset_s;
    if (near >  pfd_reset_s) near =  pfd_reset_s;
    if (near < -pfd_reset_s) near = -pfd_reset_s;
    return (pfd_gain - 1.0) * near - pfd_offset_s;
  endfunction

  always @(both_set) begin
    real extra;
    extra = stretch(phase_error_s);
    #(pfd_reset_s * 1.0e9);
    up_set = 1'b0;
    dn_set = 1'b0;
    resetting = 1'b0;
    if (extra >= 0.0) begin
      dn = dn_set;
      #(extra * 1.0e9);
      up = up_set;
    end else begin
      up = up_set;
      #(-extra * 1.0e9);
      dn = dn_set;
    end
  end

  // ----------------------------------------------------------------------------
  // Lock window
  // ----------------------------------------------------------------------------

  // A pulse still alone one window after it began marks the cycle dirty, so a
  // missing edge is caught as well as a late one. Ties count as clean.
  always begin
    int  episode;
    real remaining;
    wait (powered && up_set !== dn_set);
    episode = cycle;
    remaining = t_first + ld_window_s - now_s();
    if (remaining > 0.0) #(remaining * 1.0e9 + 1.0e-6);
    if (cycle == episode && up_set !== dn_set) begin
      dirty_now = 1'b1;
      latch[recording] = 1'b1;
    end
    wait (cycle != episode);
    dirty_now = 1'b0;
  end

  // the latch that starts recording is cleared
  always @(ldclr) latch[recording] = dirty_now;

  assign ld = powered && latch[!recording];

  // ----------------------------------------------------------------------------
  // Power-down
  // ----------------------------------------------------------------------------

  always @(pd) begin
    if (!powered) begin
      up_set = 1'b0;
      dn_set = 1'b0;
      up = 1'b0;
      dn = 1'b0;
      latch = 2'b00;
      cycle++;
    end
  end

endmodule
