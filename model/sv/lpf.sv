// ----------------------------------------------------------------------------
// lpf.sv    second-order loop filter with precharge and pump compliance
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module lpf_model (
  input  real  current,
  input  logic precharge,
  input  real  level,
  input  logic pd_cp,
  output real  seg_t0,
  output real  seg_a,
  output real  seg_b,
  output real  seg_g,
  output real  seg_tau,
  output int   seg_id,
  output real  vctrl,
  output real  vz
);
  import swathclock_params::*;
  import swathclock_trajectory::*;

  // The pump leaves saturation this close to either rail, so vctrl is held
  // there and the pump's current goes into C1 through R instead.
  localparam real HEADROOM_V     = 0.15;

  localparam int PUMP    = 0;
  localparam int PRE     = 1;
  localparam int RAIL_LO = 2;
  localparam int RAIL_HI = 3;

  int  mode = PUMP;
  real i_pump = 0.0;
  real c2 = 0.0;
  real t_state = 0.0;
  real v_pre = 0.0;
  real rail_at = NEVER;
  bit  rail_crossing = 1'b0;        // rail_at is the crossing, not a look
  int  preset_count = 0;

  // filter voltages at standby entry, +standby_vctrl=V +standby_vz=V
  bit  standby_set = 1'b0;
  real standby_vctrl = 0.0;
  real standby_vz = 0.0;

  // Outputs start at their default of zero. An initial assignment to them
  // could land after a bench's preset at time 0.
  initial begin
    if ($value$plusargs("standby_vctrl=%f", standby_vctrl)) standby_set = 1'b1;
    if ($value$plusargs("standby_vz=%f", standby_vz)) standby_set = 1'b1;
    if (standby_set && !($test$plusargs("standby_vctrl=") && $test$plusargs("standby_vz=")))
      $fatal(1, "lpf: +standby_vctrl and +standby_vz go together");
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

  function automatic real wait_ns(input real at);
    return (at > now_s()) ? (at - now_s()) * 1.0e9 : 0.0;
  endfunction

  function automatic real rail_low();
    return HEADROOM_V;
  endfunction

  function automatic real rail_high();
    return vdd_v - HEADROOM_V;
  endfunction

  // varactor on vctrl while oscillating, linear between the three points
  function automatic real varactor(input real v);
    if (v <= 0.4) return var_c_lo_f;
    if (v <= 0.85) return var_c_lo_f + (var_c_mid_f - var_c_lo_f) * (v - 0.4) / 0.45;
    if (v <= 1.3) return var_c_mid_f + (var_c_hi_f - var_c_mid_f) * (v - 0.85) / 0.45;
    return var_c_hi_f;
  endfunction

  // ----------------------------------------------------------------------------
  // Filter states over one segment
  // ----------------------------------------------------------------------------

  // With the pump at a constant current I, the charge Q = C1*vz + C2*vctrl
  // rises as I*s and the difference d = vctrl - vz settles to I*R*C1/Ct with
  // tau = R*C1*C2/Ct.
  function automatic real tau_pump();
    return lpf_r_ohm * lpf_c1_f * c2 / (lpf_c1_f + c2);
  endfunction

  function automatic real d_final();
    return i_pump * lpf_r_ohm * lpf_c1_f / (lpf_c1_f + c2);
  endfunction

  task automatic segment(output real a, output real b, output real g, output real tau);
    real total;
    real charge;
    total = lpf_c1_f + c2;
    case (mode)
      PRE: begin
        a = v_pre;
        b = 0.0;
        g = vctrl - v_pre;
        tau = pre_tau_s;
      end
      RAIL_LO, RAIL_HI: begin
        a = vctrl;
        b = 0.0;
        g = 0.0;
        tau = 0.0;
      end
      default: begin
        charge = lpf_c1_f * vz + c2 * vctrl;
        a = (charge + lpf_c1_f * d_final()) / total;
        b = i_pump / total;
        g = lpf_c1_f * (vctrl - vz - d_final()) / total;
        tau = tau_pump();
      end
    endcase
  endtask

  function automatic real vz_after(input real s);
    real total;
    real d;
    total = lpf_c1_f + c2;
    case (mode)
      PRE:              return v_pre + (vz - v_pre) * decay(s, pre_tau_s);
      RAIL_LO, RAIL_HI: return vctrl + (vz - vctrl) * decay(s, lpf_r_ohm * lpf_c1_f);
      default: begin
        d = d_final() + (vctrl - vz - d_final()) * decay(s, tau_pump());
        return (lpf_c1_f * vz + c2 * vctrl + i_pump * s - c2 * d) / total;
      end
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // Observation
  // ----------------------------------------------------------------------------

  function automatic real vctrl_now();
    return value(seg_a, seg_b, seg_g, seg_tau, now_s() - seg_t0);
  endfunction

  function automatic real vz_now();
    return vz_after(now_s() - t_state);
  endfunction

  // Sets both capacitor voltages now, for benches that start from a preset.
  task automatic preset(input real vctrl_v, input real vz_v);
    vctrl = vctrl_v;
    vz = vz_v;
    t_state = now_s();
    preset_count++;
  endtask

  // ----------------------------------------------------------------------------
  // Event loop
  // ----------------------------------------------------------------------------

  // The state has not moved since the last publish, so its segment is the
  // published one.
  task automatic advance();
    real s;
    s = now_s() - t_state;
    if (s > 0.0) begin
      vz = vz_after(s);
      vctrl = value(seg_a, seg_b, seg_g, seg_tau, s);
    end
    t_state = now_s();
  endtask

  task automatic choose_mode();
    i_pump = current;
    v_pre = level;
    if (precharge === 1'b1) mode = PRE;
    else if (i_pump > 0.0 && vctrl >= rail_high()) mode = RAIL_HI;
    else if (i_pump < 0.0 && vctrl <= rail_low()) mode = RAIL_LO;
    else mode = PUMP;
    if (mode == RAIL_HI) vctrl = rail_high();
    if (mode == RAIL_LO) vctrl = rail_low();
    c2 = lpf_c2_f + varactor(vctrl);
  endtask

  // Time of the next look at the rail. The segment is a line plus a decaying
  // exponential, so it cannot rise faster than the larger of its slope at the
  // start and its final slope b. That bound costs one division, and the
  // crossing itself is searched only once the bound is short.
  function automatic real rail_check(input real a, input real b, input real g, input real tau);
    real rail;
    real start;
    real fastest;
    real bound;
    rail = (b > 0.0) ? rail_high() : rail_low();
    start = value(a, b, g, tau, 0.0);
    fastest = slope(b, g, tau, 0.0);
    if (b > 0.0 && b > fastest) fastest = b;
    if (b < 0.0 && b < fastest) fastest = b;
    bound = (fastest != 0.0) ? (rail - start) / fastest : NEVER;
    rail_crossing = 1'b0;
    if (tau > 0.0 && bound > tau / 8.0) return bound;
    rail_crossing = 1'b1;
    return reaches(a, b, g, tau, rail);
  endfunction

  task automatic publish();
    real a;
    real b;
    real g;
    real tau;
    segment(a, b, g, tau);
    rail_at = NEVER;
    rail_crossing = 1'b0;
    if (mode == PUMP && i_pump != 0.0) rail_at = rail_check(a, b, g, tau);
    if (rail_at != NEVER) rail_at += t_state;
    seg_t0 = t_state;
    seg_a = a;
    seg_b = b;
    seg_g = g;
    seg_tau = tau;
    seg_id++;
  endtask

  // A rail crossing closer than the timer's femtosecond is taken now. Its
  // timer would land at this same time, and vctrl, short of the rail by less
  // than one femtosecond of slope, would publish the same segment again.
  task automatic settle();
    choose_mode();
    publish();
    if (rail_at != NEVER && rail_crossing && femtoseconds(wait_ns(rail_at)) < 1) begin
      vctrl = (i_pump > 0.0) ? rail_high() : rail_low();
      choose_mode();
      publish();
    end
  endtask

  // inputs that wake the loop
  event wake;
  always @(current or precharge or level or pd_cp or preset_count) -> wake;

  // Rail timer. A superseded timer is left to run out, because Verilator
  // spends longer on every disable fork as the run grows.
  longint due_fs = -1;
  bit     rail_hit;

  task automatic arm(input real delay_ns);
    due_fs = now_fs() + femtoseconds(delay_ns);
    fork
      begin
        #(delay_ns);
        if (now_fs() == due_fs) begin
          rail_hit = 1'b1;
          -> wake;
        end
      end
    join_none
  endtask

  logic pd_seen = 1'b0;
  bit started = 1'b0;

  always begin
    if (!started) begin
      wait (loaded);
      t_state = now_s();
      settle();
      started = 1'b1;
    end

    rail_hit = 1'b0;
    due_fs = -1;
    if (rail_at != NEVER) arm(wait_ns(rail_at));
    @(wake);

    // The timer of a crossing lands on the rounded femtosecond, up to half a
    // femtosecond of slope short of the rail, so the rail is set outright.
    advance();
    if (rail_hit && rail_crossing) vctrl = (i_pump > 0.0) ? rail_high() : rail_low();
    if (pd_cp === 1'b1 && pd_seen !== 1'b1 && standby_set) begin
      vctrl = standby_vctrl;
      vz = standby_vz;
    end
    pd_seen = (pd_cp === 1'b1);
    settle();
  end

endmodule
