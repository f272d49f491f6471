// ----------------------------------------------------------------------------
// div.sv    feedback divider chain as counts of oscillator cycles
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module div_model (
  input  logic hold,
  input  logic pd,
  input  logic bias_ready,
  input  logic running,
  input  real  plan_t0,
  input  real  plan_phase,
  input  real  plan_f,
  input  real  plan_k1,
  input  real  plan_k2,
  input  real  plan_a,
  input  real  plan_b,
  input  real  plan_g,
  input  real  plan_tau,
  input  real  plan_sa,
  input  real  plan_stau,
  input  int   plan_id,
  output logic fb,
  output logic tap
);
  import swathclock_params::*;
  import swathclock_trajectory::*;

  // The chain is a down counter of oscillator rising edges, which fall at
  // whole cycles of the oscillator phase. Bit 0 is the CML stage, bits 1 to 3
  // the held TSPC stages (fb = bit 3, f/16) and bits 4 and 5 the tap stages
  // (tap = bit 5, f/64). Each stage toggles when the one before it rises,
  // which is a borrow of the down count.

  logic [5:0] count = 6'd0;
  logic [5:0] start_state = 6'd0;   // +div_start=N, state at power-up
  real        edge_index = 0.0;     // oscillator edge of the last count
  bit         counting = 1'b0;
  bit         held = 1'b0;
  real        next_edge_s = NEVER;  // next output edge of fb, planned
  bit         next_rising = 1'b0;

  initial begin
    int value;
    fb = 1'b0;
    tap = 1'b0;
    if ($value$plusargs("div_start=%d", value)) start_state = value[5:0];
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

  // At the start of a plan the phase is plan_phase, as the sum below would
  // give it up to the sign of a zero.
  function automatic real phase_now();
    if (now_s() == plan_t0) return plan_phase;
    return plan_phase + phase(plan_f, plan_k1, plan_k2, plan_a, plan_b, plan_g, plan_tau,
                              plan_sa, plan_stau, now_s() - plan_t0);
  endfunction

  function automatic real edge_time(input real index);
    real s;
    s = time_to(plan_f, plan_k1, plan_k2, plan_a, plan_b, plan_g, plan_tau,
                plan_sa, plan_stau, index - plan_phase);
    return (s == NEVER) ? NEVER : plan_t0 + s;
  endfunction

  // edges to the next toggle of fb
  function automatic int edges_to_fb();
    return int'(count[2:0]) + 1;
  endfunction

  // Outputs follow the count one div_delay_s after the oscillator edge. Each
  // output has its own small queue and process, so an edge still in flight
  // is kept when the loop plans again.
  localparam int QUEUE = 4;

  real  fb_due [QUEUE];
  logic fb_value [QUEUE];
  int   fb_head = 0;
  int   fb_tail = 0;
  logic fb_next = 1'b0;
  real  tap_due [QUEUE];
  logic tap_value [QUEUE];
  int   tap_head = 0;
  int   tap_tail = 0;
  logic tap_next = 1'b0;

  task automatic drive(input real t_edge);
    if (count[3] != fb_next) begin
      fb_due[fb_tail % QUEUE] = t_edge + div_delay_s;
      fb_value[fb_tail % QUEUE] = count[3];
      fb_tail++;
    end
    if (count[5] != tap_next) begin
      tap_due[tap_tail % QUEUE] = t_edge + div_delay_s;
      tap_value[tap_tail % QUEUE] = count[5];
      tap_tail++;
    end
    fb_next = count[3];
    tap_next = count[5];
  endtask

  always begin
    wait (fb_head != fb_tail);
    if (fb_due[fb_head % QUEUE] > now_s()) #((fb_due[fb_head % QUEUE] - now_s()) * 1.0e9);
    fb = fb_value[fb_head % QUEUE];
    fb_head++;
  end

  always begin
    wait (tap_head != tap_tail);
    if (tap_due[tap_head % QUEUE] > now_s()) #((tap_due[tap_head % QUEUE] - now_s()) * 1.0e9);
    tap = tap_value[tap_head % QUEUE];
    tap_head++;
  end

  // counts edges that passed without a planned wake
  task automatic catch_up();
    real passed;
    if (!(counting && running)) return;
    passed = $floor(phase_now()) - edge_index;
    if (passed < 1.0) return;
    edge_index += passed;
    if (held) count[0] = count[0] ^ 1'($rtoi(passed) % 2);
    else count = count - 6'($rtoi(passed) % 64);
    drive(now_s());
  endtask

  bit  fired = 1'b0;
  bit  was_held = 1'b0;
  bit  was_counting = 1'b0;
  real target = NEVER;
  int  ahead = 0;

  // inputs that wake the loop
  event wake;
  always @(plan_id or hold or pd or bias_ready) -> wake;

  // Edge timer. A superseded timer is left to run out, because Verilator
  // spends longer on every disable fork as the run grows.
  longint due_fs = -1;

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
    wait (loaded);

    // edges since the last wake
    if (fired) begin
      edge_index += ahead;
      count = count - 6'(ahead);
      drive(target);
    end else begin
      catch_up();
    end

    // power and hold
    counting = (pd === 1'b0) && (bias_ready === 1'b1);
    held = (hold === 1'b1);
    if (counting && !was_counting) begin
      count = start_state;
      // the cell's hold pull-ups keep the TSPC stages clear through a power-up
      if (held) count[3:1] = 3'b000;
      edge_index = $floor(phase_now());
      drive(now_s());
    end
    if (held && !was_held) begin
      count[3:1] = 3'b000;
      drive(now_s());
    end
    was_counting = counting;
    was_held = held;

    // next toggle of fb
    target = NEVER;
    ahead = edges_to_fb();
    if (counting && !held && running) target = edge_time(edge_index + ahead);
    next_edge_s = (target == NEVER) ? NEVER : target + div_delay_s;
    next_rising = !count[3];

    fired = 1'b0;
    due_fs = -1;
    if (target != NEVER) arm((target > now_s()) ? (target - now_s()) * 1.0e9 : 0.0);
    @(wake);
  end

endmodule
