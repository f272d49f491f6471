// ----------------------------------------------------------------------------
// trajectory.sv    vctrl segments and oscillator phase in closed form
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

package swathclock_trajectory;

  // A segment is u(s) = a + b*s + g*exp(-s/tau) for s >= 0 seconds after its
  // start. The filter publishes vctrl in this form, and the oscillator adds
  // its frequency law on top. A phase plan is
  //   f(s) = f + k1*u(s) + k2*u(s)^2 + sa*exp(-s/stau)
  // with u = vctrl - vmid, so every phase and edge time is exact.

  localparam real NEVER    = -1.0;
  localparam int  NEWTON   = 60;
  localparam real TIME_TOL = 1.0e-19;

  // ----------------------------------------------------------------------------
  // Timers
  // ----------------------------------------------------------------------------

  // Both simulators round a real delay to the femtosecond, half up, and so
  // does this. A one-shot timer compares its landing time with the time its
  // model is waiting for, so a timer that was superseded is ignored. Icarus
  // shares a task's automatic variables among the processes it forks, so the
  // timer cannot carry its own generation number.
  function automatic longint femtoseconds(input real ns);
    return longint'($floor(ns * 1.0e6 + 0.5));
  endfunction

  // ----------------------------------------------------------------------------
  // Exponentials
  // ----------------------------------------------------------------------------

  function automatic real decay(input real s, input real tau);
    if (tau <= 0.0) return 0.0;
    return $exp(-s / tau);
  endfunction

  // 1 - exp(-x), kept accurate for small x
  function automatic real rise(input real x);
    if (x < 1.0e-5) return x * (1.0 - x / 2.0 * (1.0 - x / 3.0));
    return 1.0 - $exp(-x);
  endfunction

  // ----------------------------------------------------------------------------
  // Segment value and integrals
  // ----------------------------------------------------------------------------

  function automatic real value(input real a, input real b, input real g, input real tau,
                                input real s);
    return a + b * s + g * decay(s, tau);
  endfunction

  function automatic real slope(input real b, input real g, input real tau, input real s);
    if (tau <= 0.0) return b;
    return b - g / tau * decay(s, tau);
  endfunction

  // integral of u over [0, s]
  function automatic real integral1(input real a, input real b, input real g, input real tau,
                                    input real s);
    real result;
    result = a * s + b * s * s / 2.0;
    if (tau > 0.0) result += g * tau * rise(s / tau);
    return result;
  endfunction

  // integral of u^2 over [0, s]
  function automatic real integral2(input real a, input real b, input real g, input real tau,
                                    input real s);
    real result;
    real e;
    result = a * a * s + a * b * s * s + b * b * s * s * s / 3.0;
    if (tau > 0.0 && g != 0.0) begin
      e = decay(s, tau);
      result += 2.0 * a * g * tau * rise(s / tau);
      result += 2.0 * b * g * tau * tau * (rise(s / tau) - s / tau * e);
      result += g * g * tau / 2.0 * rise(2.0 * s / tau);
    end
    return result;
  endfunction

  // ----------------------------------------------------------------------------
  // Phase plan
  // ----------------------------------------------------------------------------

  function automatic real frequency(input real f, input real k1, input real k2,
                                    input real a, input real b, input real g, input real tau,
                                    input real sa, input real stau, input real s);
    real u;
    u = value(a, b, g, tau, s);
    return f + k1 * u + k2 * u * u + sa * decay(s, stau);
  endfunction

  // Phase over [0, s] from the two decays at s, exp(-s/tau) and exp(-s/stau).
  // This repeats integral1, integral2 and the start-up term operation for
  // operation, so that each exponential is taken once and the sums round
  // exactly as theirs do. With sa zero the start-up term is a signed zero
  // whatever es is, so a caller can pass 0.0 there and skip the exponential.
  function automatic real phase_from(input real f, input real k1, input real k2,
                                     input real a, input real b, input real g, input real tau,
                                     input real sa, input real stau, input real s,
                                     input real e, input real es);
    real x;
    real r;
    real first;
    real second;
    real result;
    first = a * s + b * s * s / 2.0;
    second = a * a * s + a * b * s * s + b * b * s * s * s / 3.0;
    if (tau > 0.0) begin
      x = s / tau;
      r = (x < 1.0e-5) ? x * (1.0 - x / 2.0 * (1.0 - x / 3.0)) : 1.0 - e;
      first += g * tau * r;
      if (g != 0.0) begin
        second += 2.0 * a * g * tau * r;
        second += 2.0 * b * g * tau * tau * (r - x * e);
        second += g * g * tau / 2.0 * rise(2.0 * s / tau);
      end
    end
    result = f * s + k1 * first + k2 * second;
    if (stau > 0.0 && sa == 0.0) begin
      result += sa * stau;
    end else if (stau > 0.0) begin
      x = s / stau;
      result += sa * stau * ((x < 1.0e-5) ? x * (1.0 - x / 2.0 * (1.0 - x / 3.0)) : 1.0 - es);
    end
    return result;
  endfunction

  // cycles advanced over [0, s]
  function automatic real phase(input real f, input real k1, input real k2,
                                input real a, input real b, input real g, input real tau,
                                input real sa, input real stau, input real s);
    return phase_from(f, k1, k2, a, b, g, tau, sa, stau, s, decay(s, tau),
                      (sa != 0.0) ? decay(s, stau) : 0.0);
  endfunction

  // Seconds until the plan has advanced by `cycles`, by Newton's method on the
  // monotonic phase. Returns NEVER if the frequency is not positive on the way.
  function automatic real time_to(input real f, input real k1, input real k2,
                                  input real a, input real b, input real g, input real tau,
                                  input real sa, input real stau, input real cycles);
    real s;
    real step;
    real rate;
    real u;
    real e;
    real es;
    if (cycles <= 0.0) return 0.0;
    e = (tau > 0.0) ? 1.0 : 0.0;
    es = (stau > 0.0) ? 1.0 : 0.0;
    u = a + b * 0.0 + g * e;
    rate = f + k1 * u + k2 * u * u + sa * es;
    if (rate <= 0.0) return NEVER;
    s = cycles / rate;
    for (int i = 0; i < NEWTON; i++) begin
      e = (tau > 0.0) ? $exp(-s / tau) : 0.0;
      es = (stau > 0.0 && sa != 0.0) ? $exp(-s / stau) : 0.0;
      u = a + b * s + g * e;
      rate = f + k1 * u + k2 * u * u + sa * es;
      if (rate <= 0.0) return NEVER;
      step = (phase_from(f, k1, k2, a, b, g, tau, sa, stau, s, e, es) - cycles) / rate;
      if (step > s / 2.0) step = s / 2.0;
      s -= step;
      if (step < TIME_TOL && step > -TIME_TOL) return s;
    end
    return s;
  endfunction

  // ----------------------------------------------------------------------------
  // Level crossing of a segment
  // ----------------------------------------------------------------------------

  // First s > 0 at which the segment reaches `level`, or NEVER. The segment is
  // a line plus one exponential, so it crosses a level at most twice and a
  // scan in quarter time constants finds the first crossing.
  function automatic real reaches(input real a, input real b, input real g, input real tau,
                                  input real level);
    real horizon;
    real h;
    real low;
    real high;
    real middle;
    real start;
    if (b == 0.0 && (g == 0.0 || tau <= 0.0)) return NEVER;
    start = value(a, b, g, tau, 0.0) - level;
    if (start == 0.0) return 0.0;
    horizon = (b != 0.0) ? (level - a) / b : 0.0;
    if (horizon < 0.0) horizon = 0.0;
    if (tau > 0.0) horizon += 10.0 * tau;
    h = (tau > 0.0) ? tau / 4.0 : horizon;
    if (h < horizon / 400.0) h = horizon / 400.0;
    low = 0.0;
    for (high = h; high <= horizon + h; high += h) begin
      if ((value(a, b, g, tau, high) - level > 0.0) != (start > 0.0)) begin
        for (int i = 0; i < 80; i++) begin
          middle = (low + high) / 2.0;
          if ((value(a, b, g, tau, middle) - level > 0.0) != (start > 0.0)) high = middle;
          else low = middle;
        end
        return high;
      end
      low = high;
    end
    return NEVER;
  endfunction

endpackage
