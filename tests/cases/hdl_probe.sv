// ----------------------------------------------------------------------------
// hdl_probe.sv    bench of known output for the run parser
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module hdl_probe;
  string mode;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "good";
    #1;
    // Icarus takes no string as a case expression
    if (mode == "good") begin
      $display("FAIL case=alpha check=lock_late at_us=1.5");
      $display("CASE name=alpha failures=1 relock_us=0.75");
      $display("CASE name=beta failures=0");
      $display("unknown_outputs = 0");
      $display("largest_error_ps = -2.5e1");
    end else if (mode == "garbled") begin
      $display("CASE name=alpha failures=one");
    end else if (mode == "silent") begin
      $display("done");
    end else if (mode == "fatal") begin
      $fatal(1, "probe stops");
    end else if (mode == "hang") begin
      forever #1;
    end
    $finish;
  end
endmodule
