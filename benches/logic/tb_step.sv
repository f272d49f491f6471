// ----------------------------------------------------------------------------
// tb_step.sv    phase step of the plant from preset codes
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_step;
  import swathclock_params::*;

  localparam real NEVER = -1.0;

  logic        refin;
  logic [15:0] b = 16'd0;
  logic [3:0]  icp = 4'd0;
  logic        pre = 1'b0;
  logic [1:0]  presel = 2'd0;
  logic        hold = 1'b1;
  logic        ldclr = 1'b0;
  logic        pd_bias = 1'b0;
  logic        pd_vco = 1'b0;
  logic        pd_div = 1'b0;
  logic        pd_cp = 1'b0;
  logic        pd_pfd = 1'b0;
  logic        pd_drv = 1'b0;
  logic        ld;
  logic        clk_logic;
  logic        fb;
  logic        tap;

  swathclock_model dut (.*);
  refsource source (.refin(refin));

  // ----------------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------------

  int    bank_code;
  int    pump_code;
  real   vctrl_v;
  real   vz_v;
  real   f_ref;
  real   step_ps = 100.0;
  real   step_ns = 20.0;
  real   stop_ns;
  real   ref_start_ns = 4.0;
  bit    open_loop;
  string csv_path = "";
  string edges_path = "";

  // $realtime is read into a real first, because inside a product the
  // 5.046 release of Verilator truncates it to whole nanoseconds.
  function automatic real now_s();
    real now;
    now = $realtime;
    return now * 1.0e-9;
  endfunction

  task automatic require_real(input string format, output real value);
    if (!$value$plusargs(format, value)) $fatal(1, "tb_step: missing +%s", format);
  endtask

  task automatic require_int(input string format, output int value);
    if (!$value$plusargs(format, value)) $fatal(1, "tb_step: missing +%s", format);
  endtask

  initial begin
    require_int("bank=%d", bank_code);
    require_int("icp=%d", pump_code);
    require_real("vctrl=%f", vctrl_v);
    require_real("fref=%f", f_ref);
    require_real("stop_ns=%f", stop_ns);
    if (!$value$plusargs("vz=%f", vz_v)) vz_v = vctrl_v;
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("ref_start_ns=%f", ref_start_ns));
    void'($value$plusargs("csv=%s", csv_path));
    void'($value$plusargs("edges=%s", edges_path));
    open_loop = $test$plusargs("open_loop");
    if (bank_code < 0 || bank_code > 16 || pump_code < 0 || pump_code > 15)
      $fatal(1, "tb_step: bank code %0d or pump code %0d out of range", bank_code, pump_code);
    for (int i = 0; i < 16; i++) b[i] = (i < bank_code);
    icp = pump_code[3:0];
    pd_cp = open_loop;
    pd_pfd = open_loop;
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  // The chain is released one oscillator period and one divider delay ahead
  // of the nominal first reference edge. The reference then starts on the
  // first fb edge that the divider has planned, so the loop starts aligned.
  initial begin
    real release_s;
    real first_fb_s;
    real first_ref_s;
    wait (loaded);
    dut.lpf.preset(vctrl_v, vz_v);

    release_s = ref_start_ns * 1.0e-9 - (1.0 / (16.0 * f_ref) + div_delay_s);
    if (release_s < 0.0) $fatal(1, "tb_step: release before time 0");
    #(release_s * 1.0e9);
    hold = 1'b0;
    #(1.0e-6);
    first_fb_s = dut.div.next_edge_s;
    if (first_fb_s == NEVER || !dut.div.next_rising)
      $fatal(1, "tb_step: no fb edge planned after the release");
    first_ref_s = first_fb_s - ref_delay_s;
    if (first_ref_s <= now_s())
      $fatal(1, "tb_step: ref_delay_s exceeds the time to the first fb edge");
    source.start(first_ref_s, f_ref);
    source.phase_step(first_ref_s + (step_ns - ref_start_ns) * 1.0e-9, step_ps * 1.0e-12);

    #((stop_ns * 1.0e-9 - now_s()) * 1.0e9);
    finish_run();
  end

  // ----------------------------------------------------------------------------
  // Phase error at the pfd
  // ----------------------------------------------------------------------------

  // Each reference edge is paired with the fb edge nearest to it within half
  // a reference period, whichever comes first.
  int  csv = 0;
  int  edge_file = 0;
  int  pairs = 0;
  real t_ref = NEVER;
  real t_fb = NEVER;
  real last_error = 0.0;
  real largest_late = 0.0;

  initial begin
    if (csv_path != "") begin
      csv = $fopen(csv_path, "w");
      if (csv == 0) $fatal(1, "tb_step: cannot write %s", csv_path);
      $fdisplay(csv, "t_ref_s,error_s");
    end
    if (edges_path != "") begin
      edge_file = $fopen(edges_path, "w");
      if (edge_file == 0) $fatal(1, "tb_step: cannot write %s", edges_path);
      $fdisplay(edge_file, "t_fb_s");
    end
  end

  task automatic record(input real reference, input real feedback);
    last_error = feedback - reference;
    pairs++;
    if (csv != 0) $fdisplay(csv, "%.15e,%.9e", reference, last_error);
    t_ref = NEVER;
    t_fb = NEVER;
  endtask

  always @(posedge dut.ref_buf) begin
    real now;
    now = now_s();
    if (t_fb != NEVER && now - t_fb < 0.5 / f_ref) record(now, t_fb);
    else t_ref = now;
  end

  always @(posedge fb) begin
    real now;
    now = now_s();
    if (edge_file != 0) $fdisplay(edge_file, "%.15e", now);
    if (t_ref != NEVER && now - t_ref < 0.5 / f_ref) record(t_ref, now);
    else t_fb = now;
  end

  task automatic finish_run();
    if (csv != 0) $fclose(csv);
    if (edge_file != 0) $fclose(edge_file);
    $display("pairs = %0d", pairs);
    $display("final_error_ps = %.6f", last_error * 1.0e12);
    $display("vctrl_v = %.6f", dut.lpf.vctrl_now());
    $finish;
  endtask

endmodule
