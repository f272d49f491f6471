// ----------------------------------------------------------------------------
// osc.sv    LC oscillator, exact bank law plus varactor gain
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module osc_model (
  input  logic [15:0] b,
  input  logic        pd,
  input  logic        bias_ready,
  input  real         seg_t0,
  input  real         seg_a,
  input  real         seg_b,
  input  real         seg_g,
  input  real         seg_tau,
  input  int          seg_id,
  output logic        running,
  output real         plan_t0,
  output real         plan_phase,
  output real         plan_f,
  output real         plan_k1,
  output real         plan_k2,
  output real         plan_a,
  output real         plan_b,
  output real         plan_g,
  output real         plan_tau,
  output real         plan_sa,
  output real         plan_stau,
  output int          plan_id
);
  import swathclock_params::*;
  import swathclock_trajectory::*;

  // ----------------------------------------------------------------------------
  // Environment and faults
  // ----------------------------------------------------------------------------

  real temp_offset_c = 0.0;     // +temp_offset_c=DEG
  bit  dead = 1'b0;             // +osc_dead
  int  stuck_line = -1;         // +bank_stuck_line=I
  int  stuck_value = 0;         // +bank_stuck_value=0|1
  bit  warm = 1'b0;             // +plant_warm, started before time 0

  // the start-up timer wakes on a time rounded to the femtosecond
  localparam real TIME_EPSILON = 1.0e-15;

  real t_power = 0.0;
  bit  powered = 1'b0;
  real freq_hz = 0.0;

  initial begin
    void'($value$plusargs("temp_offset_c=%f", temp_offset_c));
    dead = $test$plusargs("osc_dead");
    void'($value$plusargs("bank_stuck_line=%d", stuck_line));
    void'($value$plusargs("bank_stuck_value=%d", stuck_value));
    warm = $test$plusargs("plant_warm");
    running = 1'b0;
    plan_t0 = 0.0;
    plan_phase = 0.0;
    plan_f = 0.0;
    plan_k1 = 0.0;
    plan_k2 = 0.0;
    plan_a = 0.0;
    plan_b = 0.0;
    plan_g = 0.0;
    plan_tau = 0.0;
    plan_sa = 0.0;
    plan_stau = 0.0;
    plan_id = 0;
  end

  // $realtime is read into a real first, because inside a product the
  // 5.046 release of Verilator truncates it to whole nanoseconds.
  function automatic real now_s();
    real now;
    now = $realtime;
    return now * 1.0e-9;
  endfunction

  function automatic longint now_fs();
    real now;
    now = $realtime;
    return femtoseconds(now);
  endfunction

  // ----------------------------------------------------------------------------
  // Frequency law
  // ----------------------------------------------------------------------------

  // Every unit is equal, so the code is the number of lines in.
  function automatic int code();
    int count;
    count = 0;
    for (int i = 0; i < 16; i++) begin
      if (i == stuck_line) count += (stuck_value != 0);
      else count += (b[i] === 1'b1);
    end
    return count;
  endfunction

  function automatic real law(input int k);
    return osc_f0_hz / $sqrt(1.0 + k * osc_ratio);
  endfunction

  function automatic real scale();
    return 1.0 + osc_tc_ppm_per_c * 1.0e-6 * temp_offset_c;
  endfunction

  // law and gain of the bank code, worked out again only when a line moves
  logic [15:0] b_seen = 16'd0;
  int          line_seen = -1;
  int          value_seen = 0;
  bit          law_known = 1'b0;
  real         fc = 0.0;
  real         gain = 0.0;

  // f = (fc + (K1*u + K2*u^2)*(fc/f0)^3)*(1 + tc*dT) + start-up offset
  task automatic build_plan();
    real since;
    real factor;
    if (!law_known || b !== b_seen || stuck_line != line_seen || stuck_value != value_seen) begin
      fc = law(code());
      gain = (fc / osc_f0_hz) ** 3;
      b_seen = b;
      line_seen = stuck_line;
      value_seen = stuck_value;
      law_known = 1'b1;
    end
    since = now_s() - seg_t0;
    plan_t0 = now_s();
    if (running) begin
      factor = scale();
      plan_f = factor * fc;
      plan_k1 = factor * gain * osc_k1_hz_per_v;
      plan_k2 = factor * gain * osc_k2_hz_per_v2;
      plan_a = seg_a + seg_b * since - osc_vmid_v;
      plan_b = seg_b;
      plan_g = seg_g * decay(since, seg_tau);
      plan_tau = seg_tau;
      plan_sa = warm ? 0.0 : osc_start_hz * decay(now_s() - t_power, osc_start_tau_s);
      plan_stau = osc_start_tau_s;
      freq_hz = frequency(plan_f, plan_k1, plan_k2, plan_a, plan_b, plan_g, plan_tau,
                          plan_sa, plan_stau, 0.0);
    end else begin
      plan_f = 0.0;
      plan_k1 = 0.0;
      plan_k2 = 0.0;
      plan_sa = 0.0;
      freq_hz = 0.0;
    end
    plan_id++;
  endtask

  task automatic advance();
    if (running)
      plan_phase += phase(plan_f, plan_k1, plan_k2, plan_a, plan_b, plan_g, plan_tau,
                          plan_sa, plan_stau, now_s() - plan_t0);
    plan_t0 = now_s();
  endtask

  // ----------------------------------------------------------------------------
  // Event loop
  // ----------------------------------------------------------------------------

  // inputs that wake the loop
  event wake;
  always @(seg_id or b or pd or bias_ready or temp_offset_c or dead or stuck_line or stuck_value) -> wake;

  // start-up timer, left to run out when superseded
  longint due_fs = -1;

  task automatic arm(input real delay_ns);
    due_fs = now_fs() + femtoseconds(delay_ns);
    fork
      begin
        #(delay_ns);
        if (now_fs() == due_fs) -> wake;
      end
    join_none
  endtask

  real start_at;
  bit started = 1'b0;

  always begin
    if (!started) begin
      wait (loaded);
      start_at = NEVER;
      started = 1'b1;
    end

    advance();

    // power-up, then osc_start_delay_s without oscillation
    if (!powered && pd === 1'b0 && bias_ready === 1'b1) begin
      powered = 1'b1;
      t_power = now_s();
      start_at = t_power + osc_start_delay_s;
      if (warm && $realtime == 0.0) begin
        t_power = -1.0;
        start_at = now_s();
      end
    end
    if (powered && !(pd === 1'b0 && bias_ready === 1'b1)) begin
      powered = 1'b0;
      start_at = NEVER;
    end
    running = powered && !dead && start_at != NEVER && now_s() >= start_at - TIME_EPSILON;
    build_plan();

    due_fs = -1;
    if (powered && !running && !dead && start_at != NEVER)
      arm((start_at - now_s()) * 1.0e9);
    @(wake);
  end

endmodule
