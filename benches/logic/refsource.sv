// ----------------------------------------------------------------------------
// refsource.sv    reference source for the benches
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module refsource (
  output logic refin
);
  localparam real NEVER = -1.0;

  // Each transition is the midpoint of a 100 ps ramp, which is what the
  // buffer's threshold sees from the transistor bench's source.
  real freq_hz      = 250.0e6;
  real next_nominal = NEVER;      // next edge without the step
  real step_at_s    = NEVER;      // edges due at or after this come step_s late
  real step_s       = 0.0;
  bit  rising       = 1'b1;
  int  restarts     = 0;
  int  edges        = 0;

  initial refin = 1'b0;

  // $realtime is read into a real first, because inside a product the
  // 5.046 release of Verilator truncates it to whole nanoseconds.
  function automatic real now_s();
    real now;
    now = $realtime;
    return now * 1.0e-9;
  endfunction

  // ----------------------------------------------------------------------------
  // Controls
  // ----------------------------------------------------------------------------

  // first rising edge at first_s, seconds of simulation time
  task automatic start(input real first_s, input real frequency_hz);
    freq_hz = frequency_hz;
    next_nominal = first_s;
    rising = 1'b1;
    restarts++;
  endtask

  task automatic stop();
    next_nominal = NEVER;
    restarts++;
  endtask

  // Phase continuous: the part of the half period still to run is rescaled.
  task automatic set_frequency(input real frequency_hz);
    if (next_nominal != NEVER && next_nominal > now_s())
      next_nominal = now_s() + (next_nominal - now_s()) * freq_hz / frequency_hz;
    freq_hz = frequency_hz;
    restarts++;
  endtask

  task automatic phase_step(input real at_s, input real late_s);
    step_at_s = at_s;
    step_s = late_s;
    restarts++;
  endtask

  // ----------------------------------------------------------------------------
  // Edges
  // ----------------------------------------------------------------------------

  function automatic real due(input real nominal);
    if (step_at_s != NEVER && nominal >= step_at_s - 1.0e-18) return nominal + step_s;
    return nominal;
  endfunction

  // Edge timer. A superseded timer is left to run out, because Verilator
  // spends longer on every disable fork as the run grows.
  bit     fired;
  real    at;
  longint due_fs = -1;
  event   wake;

  always @(restarts) -> wake;

  function automatic longint femtoseconds(input real ns);
    return longint'($floor(ns * 1.0e6 + 0.5));
  endfunction

  function automatic longint now_fs();
    real now;
    now = $realtime;
    return femtoseconds(now);
  endfunction

  task automatic arm(input real delay_ns);
    due_fs = now_fs() + femtoseconds(delay_ns);
    fork
      begin
        #(delay_ns);
        if (now_fs() == due_fs) begin
          fired = 1'b1;
          -> wake;
        end
      end
    join_none
  endtask

  always begin
    wait (next_nominal != NEVER);
    fired = 1'b0;
    at = due(next_nominal);
    arm((at > now_s()) ? (at - now_s()) * 1.0e9 : 0.0);
    @(wake);
    due_fs = -1;
    if (fired) begin
      refin = rising;
      rising = !rising;
      edges++;
      next_nominal += 0.5 / freq_hz;
    end
  end

endmodule
