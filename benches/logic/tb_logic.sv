// ----------------------------------------------------------------------------
// tb_logic.sv    self-checking bench of the logic around the plant
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_logic;
  import swathclock_params::*;
  import swathclock_pkg::*;

  localparam real   REF_STEP_HZ     = 0.25e6;
  localparam real   BAND_LIMIT      = 0.35;
  localparam real   VCTRL_LOW       = 0.4;
  localparam real   VCTRL_HIGH      = 1.3;
  localparam int    COLD_LIMIT      = 8000;   // logic cycles, enable to lock
  localparam int    RELOCK_LIMIT    = 1000;   // logic cycles, wake to lock

  // cases built from the set's own figures
  localparam real   MISPLACED_BAND  = 0.25;   // held-off preset from the lock point
  localparam real   CROSSINGS       = 3.0;    // held-off window crossing, in qualifications
  localparam real   SETTLE_US       = 20.0;   // lock to pump held off
  localparam real   DRIFT_TOLERANCE = 0.2;    // measured held-off drift against the detune

  // ----------------------------------------------------------------------------
  // Logic, plant and reference
  // ----------------------------------------------------------------------------

  logic        refin;
  logic        rst_n     = 1'b0;
  logic        enable    = 1'b0;
  logic        standby   = 1'b0;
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
  logic        ld;
  logic        clk_logic;
  logic        fb;
  logic        tap;

  swathclock_logic logic_top (
    .clk_logic (clk_logic),
    .rst_n     (rst_n),
    .enable    (enable),
    .standby   (standby),
    .fb        (fb),
    .ld        (ld),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .bank      (bank),
    .icp       (icp),
    .pre       (pre),
    .presel    (presel),
    .hold      (hold),
    .ldclr     (ldclr),
    .pd_bias   (pd_bias),
    .pd_vco    (pd_vco),
    .pd_div    (pd_div),
    .pd_cp     (pd_cp),
    .pd_pfd    (pd_pfd),
    .pd_drv    (pd_drv),
    .lock      (lock)
  );

  swathclock_model plant (
    .refin     (refin),
    .b         (bank),
    .icp       (icp),
    .pre       (pre),
    .presel    (presel),
    .hold      (hold),
    .ldclr     (ldclr),
    .pd_bias   (pd_bias),
    .pd_vco    (pd_vco),
    .pd_div    (pd_div),
    .pd_cp     (pd_cp),
    .pd_pfd    (pd_pfd),
    .pd_drv    (pd_drv),
    .ld        (ld),
    .clk_logic (clk_logic),
    .fb        (fb),
    .tap       (tap)
  );

  refsource source (.refin(refin));

  // ----------------------------------------------------------------------------
  // Bookkeeping
  // ----------------------------------------------------------------------------

  string case_name;
  int    failures;
  real   relock_worst;
  real   coldstart_worst;
  int    seed = 1;
  int    total_failures = 0;
  int    cases_run = 0;

  // $realtime is read into a real first, because inside a product the
  // 5.046 release of Verilator truncates it to whole nanoseconds.
  function automatic real now_us();
    real now;
    now = $realtime;
    return now * 1.0e-3;
  endfunction

  task automatic check(input bit ok, input string what, input string detail = "");
    if (!ok) begin
      failures++;
      $display("FAIL case=%s check=%s t_us=%.3f %s", case_name, what, now_us(), detail);
      $fflush();
    end
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic int random_below(input int n);
    seed = seed * 1103515245 + 12345;
    return ((seed >>> 8) & 32'h7fffff) % n;
  endfunction

  function automatic string describe();
    return $sformatf("state=%0d cause=%0d code=%0d icp=%0d", logic_top.state, logic_top.fail_cause,
                     bank_code(), icp);
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    failures = 0;
    relock_worst = -1.0;
    coldstart_worst = -1.0;
  endtask

  task automatic end_case();
    string line;
    line = $sformatf("CASE name=%s failures=%0d", case_name, failures);
    if (relock_worst >= 0.0) line = {line, $sformatf(" relock_us=%.4f", relock_worst)};
    if (coldstart_worst >= 0.0) line = {line, $sformatf(" coldstart_us=%.4f", coldstart_worst)};
    $display("%s", line);
    $fflush();
    total_failures += failures;
    cases_run++;
  endtask

  // ----------------------------------------------------------------------------
  // Register bus
  // ----------------------------------------------------------------------------

  real written_us = 0.0;

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_logic);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(posedge clk_logic);
    written_us = now_us();
    @(negedge clk_logic);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_logic);
    reg_addr = address;
    @(negedge clk_logic);
    data = reg_rdata;
  endtask

  task automatic read_status(output logic [15:0] status);
    read_register(REG_STATUS, status);
  endtask

  // ----------------------------------------------------------------------------
  // Plant law, for checks
  // ----------------------------------------------------------------------------

  function automatic real temperature_scale();
    return 1.0 + osc_tc_ppm_per_c * 1.0e-6 * plant.osc.temp_offset_c;
  endfunction

  // frequency at a fractional code position, for placing targets
  function automatic real position_frequency(input real k, input real v);
    real centre;
    real u;
    centre = osc_f0_hz / $sqrt(1.0 + k * osc_ratio);
    u = v - osc_vmid_v;
    return temperature_scale()
         * (centre + (osc_k1_hz_per_v * u + osc_k2_hz_per_v2 * u * u) * (centre / osc_f0_hz) ** 3);
  endfunction

  function automatic real code_frequency(input int k, input real v);
    return position_frequency(real'(k), v);
  endfunction

  // vctrl at which code k runs at f, clamped to the supply
  function automatic real vctrl_for(input int k, input real f);
    real low, high, middle;
    low = 0.0;
    high = vdd_v;
    for (int i = 0; i < 60; i++) begin
      middle = 0.5 * (low + high);
      if (code_frequency(k, middle) < f) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real level_voltage(input int level);
    case (level)
      0:       return pre_frac0 * vdd_v;
      1:       return pre_frac1 * vdd_v;
      2:       return pre_frac2 * vdd_v;
      default: return pre_frac3 * vdd_v;
    endcase
  endfunction

  // vctrl of the band centre that the logic rounds the code about
  function automatic real centre_voltage();
    real level;
    int  below;
    level = PRESEL_CENTRE_Q8 / 256.0;
    below = $rtoi($floor(level));
    if (below > 2) below = 2;
    return level_voltage(below) + (level - below) * (level_voltage(below + 1) - level_voltage(below));
  endfunction

  // target position inside the band of code k, in bands from its centre
  function automatic real band_position(input int k, input real f_target);
    real span;
    span = code_frequency(k, VCTRL_HIGH) - code_frequency(k, VCTRL_LOW);
    return (f_target - code_frequency(k, osc_vmid_v)) / span;
  endfunction

  function automatic int bank_code();
    int k;
    k = 0;
    for (int i = 0; i < 16; i++) k += bank[i];
    return k;
  endfunction

  function automatic bit thermometer_ok();
    for (int i = 0; i < 16; i++)
      if (bank[i] !== (i < bank_code())) return 1'b0;
    return 1'b1;
  endfunction

  function automatic real reference_hz(input int reference);
    return reference * REF_STEP_HZ;
  endfunction

  // ----------------------------------------------------------------------------
  // Pins and waits
  // ----------------------------------------------------------------------------

  task automatic cycles(input int n);
    repeat (n) @(posedge clk_logic);
  endtask

  function automatic bit all_powered_down();
    return pd_bias && pd_vco && pd_div && pd_cp && pd_pfd && pd_drv;
  endfunction

  function automatic bit none_powered_down();
    return !pd_bias && !pd_vco && !pd_div && !pd_cp && !pd_pfd && !pd_drv;
  endfunction

  // waits for lock or FAIL; returns the time to lock in us, or -1
  task automatic wait_lock(input int limit, input real since_us, output real lock_us,
                           output bit searched);
    lock_us = -1.0;
    searched = 1'b0;
    for (int n = 0; n < limit; n++) begin
      @(posedge clk_logic);
      if (logic_top.state == ST_SEARCH) searched = 1'b1;
      if (lock === 1'b1) begin
        lock_us = now_us() - since_us;
        return;
      end
      if (logic_top.state == ST_FAIL) return;
    end
  endtask

  task automatic wait_state(input state_t target, input int limit, output bit reached);
    reached = 1'b0;
    for (int n = 0; n < limit; n++) begin
      @(posedge clk_logic);
      if (logic_top.state == target) begin
        reached = 1'b1;
        return;
      end
    end
  endtask

  task automatic set_reference(input int reference);
    source.set_frequency(reference_hz(reference));
  endtask

  // full reset of the logic with the reference running at `reference`
  task automatic reset_logic(input int reference);
    enable  = 1'b0;
    standby = 1'b0;
    rst_n   = 1'b0;
    set_reference(reference);
    #(50.0);
    rst_n = 1'b1;
    cycles(4);
    write_register(REG_REFERENCE, 16'(reference));
    write_register(REG_CONTROL, 16'd0);
  endtask

  task automatic clear_faults();
    plant.osc.dead          = 1'b0;
    plant.osc.stuck_line    = -1;
    plant.osc.stuck_value   = 0;
    plant.osc.temp_offset_c = 0.0;
    plant.cp.stuck_off      = 1'b0;
    plant.cp.level_offset_v = 0.0;
    plant.lpf.standby_set   = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Checks on a lock
  // ----------------------------------------------------------------------------

  // position of the lock point, and the logic's own arithmetic
  task automatic check_lock(input string what, input int reference);
    real  f_target;
    real  position;
    int   k;
    logic [15:0] status;
    f_target = 16.0 * reference_hz(reference);
    k = bank_code();
    position = band_position(k, f_target);
    check(thermometer_ok(), {what, "_thermometer"}, $sformatf("bank=%h", bank));
    check(position <= BAND_LIMIT && position >= -BAND_LIMIT, {what, "_band_position"},
          $sformatf("code=%0d position=%.3f f_target=%.6e", k, position, f_target));
    check(pre === 1'b0 && hold === 1'b0 && none_powered_down(), {what, "_loop_closed"},
          $sformatf("pre=%b hold=%b", pre, hold));
    read_status(status);
    check(status[0] && status[1] && !status[2], {what, "_status"}, $sformatf("status=%h", status));
    check_arithmetic(what, reference);
  endtask

  // bank and pump codes recomputed from the anchor registers with reals
  task automatic check_arithmetic(input string what, input int reference);
    logic [15:0] low, high;
    real u0, a2, ref_cal, k_real, k_near, k_centre, code_real, dc;
    int  code_expected, icp_expected;
    read_register(REG_U0_LOW, low);
    read_register(REG_U0_HIGH, high);
    u0 = ({high[7:0], low}) / 65536.0;
    read_register(REG_A2_LOW, low);
    read_register(REG_A2_HIGH, high);
    a2 = ({high[7:0], low}) / 65536.0;
    read_register(REG_REF_CAL, low);
    ref_cal = low;
    read_register(REG_GAIN, low);
    dc = low;
    k_real = a2 * (ref_cal / real'(reference)) ** 2 - u0;
    k_near = $floor(k_real + 0.5);
    if (k_near < 0.0) k_near = 0.0;
    if (k_near > 16.0) k_near = 16.0;
    k_centre = k_real - (PRESEL_MID * 256.0 - PRESEL_CENTRE_Q8) / 256.0 * (u0 + k_near) * dc
                        / PRESEL_SCALE;
    code_expected = $rtoi($floor(k_centre + 0.5));
    if (code_expected < 0) code_expected = 0;
    if (code_expected > 16) code_expected = 16;
    check(bank_code() == code_expected || magnitude(k_centre - bank_code()) < 0.502,
          {what, "_code_from_anchor"},
          $sformatf("code=%0d expected=%0d k=%.5f", bank_code(), code_expected, k_centre));
    code_real = (dc > 0.0) ? TRIM_P * ref_cal ** 2 / (dc * real'(reference) ** 3) - TRIM_BASE
                           : 99.0;
    icp_expected = $rtoi($floor(code_real + 0.5));
    if (icp_expected < 0) icp_expected = 0;
    if (icp_expected > 15) icp_expected = 15;
    check(int'(icp) == icp_expected || magnitude(code_real - icp) < 0.5 + 1.0e-4,
          {what, "_icp_from_anchor"},
          $sformatf("icp=%0d expected=%0d real=%.5f dc=%0.0f", icp, icp_expected, code_real, dc));
  endtask

  // ----------------------------------------------------------------------------
  // Sequences
  // ----------------------------------------------------------------------------

  // reset, then enable at a random count phase and wait for lock
  task automatic cold_start(input int reference, output real lock_us, output bit searched_twice);
    real t0;
    bit  searched;
    plant.div.start_state = 6'(random_below(64));
    reset_logic(reference);
    #(real'(random_below(4000)) * 1.0e-3 + 1.0);
    enable = 1'b1;
    t0 = now_us();
    wait_lock(COLD_LIMIT, t0, lock_us, searched);
    searched_twice = 1'b0;
  endtask

  // standby with the filter left at the given voltages, then wake
  task automatic standby_wake(input real vctrl_v, input real vz_v, input real asleep_us,
                              input int reference_in_standby, output real relock_us,
                              output bit searched);
    bit reached;
    real t0;
    plant.lpf.standby_set   = 1'b1;
    plant.lpf.standby_vctrl = vctrl_v;
    plant.lpf.standby_vz    = vz_v;
    standby = 1'b1;
    wait_state(ST_STANDBY, 100, reached);
    cycles(2);
    check(reached, "standby_entered");
    check(lock === 1'b0, "standby_lock_low");
    if (reference_in_standby > 0) begin
      write_register(REG_REFERENCE, 16'(reference_in_standby));
      set_reference(reference_in_standby);
    end
    #(asleep_us * 1.0e3);
    if (asleep_us > 8.0)
      check(all_powered_down(), "standby_powered_down",
            $sformatf("pd=%b%b%b%b%b%b", pd_bias, pd_vco, pd_div, pd_cp, pd_pfd, pd_drv));
    @(negedge clk_logic);
    standby = 1'b0;
    t0 = now_us();
    wait_lock(RELOCK_LIMIT, t0, relock_us, searched);
  endtask

  task automatic note_relock(input string what, input real relock_us, input bit searched,
                             input int reference);
    check(relock_us >= 0.0, {what, "_locked"}, $sformatf("state=%0d", logic_top.state));
    check(!searched, {what, "_no_search"});
    if (relock_us >= 0.0) begin
      if (relock_us > relock_worst) relock_worst = relock_us;
      check_lock(what, reference);
    end
  endtask

  // request, move, stable write, in that order
  task automatic change_locked(input int reference, input real move_after_us,
                               output real relock_us, output bit searched);
    bit  reached;
    real t0;
    write_register(REG_REFERENCE, 16'(reference));
    wait_state(ST_REFCHANGE, 10, reached);
    cycles(2);
    check(reached, "refchange_entered");
    check(lock === 1'b0 && pre === 1'b1, "refchange_lock_low_loop_open");
    #(move_after_us * 1.0e3);
    set_reference(reference);
    #(2000.0);
    check(pre === 1'b1, "refchange_loop_open");
    write_register(REG_COMMAND, 16'h0002);
    wait_lock(RELOCK_LIMIT, written_us, relock_us, searched);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  // cold start over the reference range
  task automatic case_sweep();
    real lock_us;
    bit  twice;
    begin_case("sweep");
    for (int reference = 976; reference <= 1024; reference++) begin
      clear_faults();
      cold_start(reference, lock_us, twice);
      check(lock_us >= 0.0, "cold_lock", $sformatf("reference=%0d state=%0d", reference,
                                                  logic_top.state));
      if (lock_us >= 0.0) begin
        if (lock_us > coldstart_worst) coldstart_worst = lock_us;
        check_lock($sformatf("cold_%0d", reference), reference);
      end
    end
    end_case();
  endtask

  // changes across standby, chained without a new calibration
  task automatic case_chain();
    real lock_us, relock_us;
    bit  twice, searched;
    int  references[6] = '{1024, 1000, 988, 976, 1012, 1024};
    logic [15:0] u0_before, u0_after;
    begin_case("chain");
    clear_faults();
    cold_start(976, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    if (lock_us >= 0.0) coldstart_worst = lock_us;
    for (int i = 0; i < 6 && lock_us >= 0.0; i++) begin
      if (i % 2 == 0) begin
        change_locked(references[i], 0.5, relock_us, searched);
        note_relock($sformatf("locked_change_%0d", references[i]), relock_us, searched,
                    references[i]);
      end else begin
        standby_wake((i % 4 == 1) ? vdd_v : 0.0, (i % 4 == 3) ? vdd_v : 0.0, 12.0, references[i],
                     relock_us, searched);
        note_relock($sformatf("standby_change_%0d", references[i]), relock_us, searched,
                    references[i]);
      end
      if (relock_us < 0.0) break;
    end

    // a release during the renewal count keeps the anchor
    if (relock_us >= 0.0) begin
      read_register(REG_U0_LOW, u0_before);
      standby_wake(vdd_v, vdd_v, 1.0, 0, relock_us, searched);
      note_relock("renewal_aborted", relock_us, searched, 1024);
      read_register(REG_U0_LOW, u0_after);
      check(u0_before == u0_after, "renewal_aborted_anchor_kept",
            $sformatf("u0_before=%h u0_after=%h", u0_before, u0_after));
    end
    end_case();
  endtask

  // reference change while locked, both orders of move and request
  task automatic case_refchange();
    real lock_us, relock_us;
    bit  twice, searched, reached;
    logic [15:0] status;
    begin_case("refchange");
    clear_faults();
    cold_start(1000, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());

    // request first, both directions
    change_locked(1024, 0.2, relock_us, searched);
    note_relock("request_first_up", relock_us, searched, 1024);
    change_locked(976, 0.2, relock_us, searched);
    note_relock("request_first_down", relock_us, searched, 976);

    // move first without auto-recalibration: the request still recovers it
    set_reference(1000);
    cycles(200);
    write_register(REG_REFERENCE, 16'd1000);
    wait_state(ST_REFCHANGE, 10, reached);
    check(reached, "move_first_refchange");
    #(2000.0);
    write_register(REG_COMMAND, 16'h0002);
    wait_lock(RELOCK_LIMIT, written_us, relock_us, searched);
    note_relock("move_first", relock_us, searched, 1000);
    read_status(status);
    check(status[3], "move_first_loss_flagged", $sformatf("status=%h", status));
    write_register(REG_STATUS, 16'h0008);
    read_status(status);
    check(!status[3], "loss_cleared", $sformatf("status=%h", status));

    // move first with auto-recalibration: a new search, labelled with the request
    write_register(REG_CONTROL, 16'h0001);
    set_reference(1020);
    wait_state(ST_SEARCH, 200, reached);
    check(reached, "move_first_auto_search");
    cycles(20);
    write_register(REG_REFERENCE, 16'd1020);
    wait_lock(COLD_LIMIT, now_us(), lock_us, searched);
    check(lock_us >= 0.0, "move_first_auto_locked", $sformatf("state=%0d", logic_top.state));
    if (lock_us >= 0.0) begin
      check_lock("move_first_auto", 1020);
      read_register(REG_REF_CAL, status);
      check(status == 16'd1020, "move_first_auto_ref_cal", $sformatf("ref_cal=%0d", status));
    end
    end_case();
  endtask

  // 60 C while locked, then standby, then 20 C in standby
  task automatic sleep_drift_wake(input real vctrl_v, input real vz_v, input real temp_after,
                                  output real relock_us, output bit searched);
    plant.lpf.standby_set   = 1'b1;
    plant.lpf.standby_vctrl = vctrl_v;
    plant.lpf.standby_vz    = vz_v;
    standby = 1'b1;
    #(9000.0);
    plant.osc.temp_offset_c = temp_after;
    #(3000.0);
    @(negedge clk_logic);
    standby = 1'b0;
    wait_lock(RELOCK_LIMIT, now_us(), relock_us, searched);
  endtask

  task automatic case_drift();
    real lock_us, relock_us;
    bit  twice, searched;
    begin_case("drift");
    clear_faults();
    cold_start(1000, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    for (int step = 1; step <= 30; step++) begin
      plant.osc.temp_offset_c = 2.0 * step;
      #(1000.0);
    end
    check(lock === 1'b1, "locked_after_60c");
    standby_wake(0.0, vdd_v, 12.0, 0, relock_us, searched);
    note_relock("after_60c", relock_us, searched, 1000);
    sleep_drift_wake(vdd_v, 0.0, 40.0, relock_us, searched);
    note_relock("standby_minus_20c", relock_us, searched, 1000);
    sleep_drift_wake(vdd_v, vdd_v, 60.0, relock_us, searched);
    note_relock("standby_plus_20c", relock_us, searched, 1000);
    sleep_drift_wake(0.0, 0.0, 80.0, relock_us, searched);
    note_relock("standby_plus_20c_again", relock_us, searched, 1000);
    end_case();
  endtask

  // every start state of the divider chain on wake
  task automatic case_phases();
    real lock_us, relock_us;
    bit  twice, searched;
    begin_case("phases");
    clear_faults();
    cold_start(1000, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    for (int state = 0; state < 64 && lock_us >= 0.0; state++) begin
      plant.div.start_state = 6'(state);
      standby_wake((state % 2) * vdd_v, ((state / 2) % 2) * vdd_v, 9.0, 0, relock_us, searched);
      note_relock($sformatf("start_%0d", state), relock_us, searched, 1000);
    end
    end_case();
  endtask

  // reference of code k's centre, where the logic rounds the code
  function automatic int code_reference(input int k);
    return $rtoi(position_frequency(k, centre_voltage()) / 16.0 / REF_STEP_HZ + 0.5);
  endfunction

  // pump code against the ideal trim from the plant's secant gain
  task automatic check_trim(input string what, input int k, input int reference);
    real secant, dv, dc_expected, code_ideal, tolerance;
    dv = (pre_frac3 - pre_frac0) * vdd_v;
    check(bank_code() == k, {what, "_chosen"},
          $sformatf("code=%0d expected=%0d reference=%0d", bank_code(), k, reference));
    check_lock(what, reference);
    secant = (code_frequency(bank_code(), pre_frac3 * vdd_v)
            - code_frequency(bank_code(), pre_frac0 * vdd_v)) / dv;
    dc_expected = GAIN_WINDOW * secant * dv / (4.0 * reference_hz(reference));
    // code the trim aims at on the plant's secant gain, with its level step
    code_ideal = TRIM_P * 1.0e6 / (GAIN_WINDOW * dv * secant) - TRIM_BASE;
    tolerance = 0.5 + (code_ideal + TRIM_BASE) * 2.0 / dc_expected;
    if (code_ideal > 15.0) code_ideal = 15.0;
    if (code_ideal < 0.0) code_ideal = 0.0;
    check(magnitude(icp - code_ideal) <= tolerance, {what, "_icp"},
          $sformatf("code=%0d icp=%0d ideal=%.3f tolerance=%.3f k_secant=%.4e", bank_code(), icp,
                    code_ideal, tolerance, secant));
  endtask

  // Codes 1 to 15 are calibrated at their centres. The coarse checks count the
  // end codes at level 2, which refuses a target at code 0's or code 16's
  // centre, so those two are reached by a locked change from codes 1 and 15.
  task automatic case_trim();
    real lock_us, relock_us;
    bit  twice, searched;
    int  reference, end_code;
    begin_case("trim");
    clear_faults();
    for (int k = LOW_CODE + 1; k < HIGH_CODE; k++) begin
      reference = code_reference(k);
      cold_start(reference, lock_us, twice);
      check(lock_us >= 0.0, $sformatf("cold_lock_%0d", k), $sformatf("reference=%0d %s",
                                                                     reference, describe()));
      if (lock_us < 0.0) continue;
      if (lock_us > coldstart_worst) coldstart_worst = lock_us;
      check_trim($sformatf("code_%0d", k), k, reference);
      if (k == LOW_CODE + 1 || k == HIGH_CODE - 1) begin
        end_code = (k == LOW_CODE + 1) ? LOW_CODE : HIGH_CODE;
        reference = code_reference(end_code);
        change_locked(reference, 0.2, relock_us, searched);
        check(relock_us >= 0.0 && !searched, $sformatf("change_lock_%0d", end_code),
              $sformatf("reference=%0d %s", reference, describe()));
        if (relock_us >= 0.0) check_trim($sformatf("code_%0d", end_code), end_code, reference);
      end
    end
    end_case();
  endtask

  // Every reference of the range, by locked changes from one calibration,
  // which covers a gain counted on the code next to the one chosen.
  task automatic case_trimrange();
    real lock_us, relock_us;
    bit  twice, searched;
    begin_case("trimrange");
    clear_faults();
    cold_start(REF_RESET, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    if (lock_us >= 0.0) coldstart_worst = lock_us;
    for (int reference = 976; reference <= 1024 && lock_us >= 0.0; reference++) begin
      change_locked(reference, 0.2, relock_us, searched);
      check(relock_us >= 0.0 && !searched, $sformatf("change_lock_%0d", reference), describe());
      if (relock_us >= 0.0) check_trim($sformatf("reference_%0d", reference), bank_code(), reference);
    end
    end_case();
  endtask

  // calibration that cannot succeed ends in FAIL with its cause
  task automatic expect_fail(input int reference, input fail_t cause);
    real lock_us;
    bit  twice;
    logic [15:0] status;
    cold_start(reference, lock_us, twice);
    check(lock_us < 0.0, "no_lock", $sformatf("lock_us=%.3f", lock_us));
    check(logic_top.state == ST_FAIL, "fail_state", $sformatf("state=%0d", logic_top.state));
    read_status(status);
    check(status[2] && !status[1] && !status[0], "fail_status", $sformatf("status=%h", status));
    check(status[11:8] == cause, "fail_cause",
          $sformatf("cause=%0d expected=%0d", status[11:8], cause));
    check(pre === 1'b1 && all_powered_down() && lock === 1'b0, "fail_outputs");
  endtask

  task automatic case_dead();
    begin_case("dead");
    clear_faults();
    plant.osc.dead = 1'b1;
    expect_fail(1000, FAIL_ZERO_COUNT);
    end_case();
  endtask

  // A line stuck low makes codes u and u + 1 equal. The target is placed half
  // a code above u on the coarse fit, worked out from the counts at level 2
  // with code 16 one unit short, so that the search starts on the flat pair.
  // Units whose target lies in the reference range are preferred.
  function automatic real stuck_target(input int units);
    real f_low, f_high, ratio;
    f_low = code_frequency(LOW_CODE, level_voltage(PRESEL_MID));
    f_high = position_frequency(HIGH_CODE - 1, level_voltage(PRESEL_MID));
    ratio = ((f_low / f_high) ** 2 - 1.0) / HIGH_CODE;
    return f_low / $sqrt(1.0 + (units + 0.5) * ratio);
  endfunction

  task automatic case_stuck();
    int  units, reference;
    real f, score, best;
    begin_case("stuck");
    clear_faults();
    units = (LOW_CODE + HIGH_CODE) / 2;
    best = 1.0e9;
    for (int candidate = 1; candidate < HIGH_CODE - 1; candidate++) begin
      f = stuck_target(candidate) / 16.0;
      score = magnitude(candidate - (LOW_CODE + HIGH_CODE) / 2.0);
      if (f >= 244.0e6 && f <= 256.0e6 && score < best) begin
        best = score;
        units = candidate;
      end
    end
    reference = $rtoi(stuck_target(units) / 16.0 / REF_STEP_HZ + 0.5);
    plant.osc.stuck_line  = units;
    plant.osc.stuck_value = 0;
    expect_fail(reference, FAIL_STEP);
    end_case();
  endtask

  task automatic case_outside();
    int reference;
    begin_case("outside");
    clear_faults();
    reference = $rtoi(osc_f0_hz * 1.03 / 16.0 / REF_STEP_HZ);
    expect_fail(reference, FAIL_ABOVE_BANK);
    reference = $rtoi(osc_f0_hz / $sqrt(1.0 + 16.0 * osc_ratio) * 0.97 / 16.0 / REF_STEP_HZ);
    expect_fail(reference, FAIL_BELOW_BANK);
    end_case();
  endtask

  // ----------------------------------------------------------------------------
  // Pump held off
  // ----------------------------------------------------------------------------

  bit  misplacing = 1'b0;
  int  misplace_reference = REF_RESET;
  real misplaced_hz = 0.0;

  function automatic real read_s(input int reference);
    return 4.0 / reference_hz(reference);
  endfunction

  // reference of the middle code's centre
  function automatic int middle_reference();
    return code_reference((LOW_CODE + HIGH_CODE) / 2);
  endfunction

  // precharge of the applied code and level, moved MISPLACED_BAND off the lock point
  task automatic place_preset();
    int  k;
    real f_target, span, v_lock, v_want, direction;
    k = bank_code();
    f_target = 16.0 * reference_hz(misplace_reference);
    span = code_frequency(k, VCTRL_HIGH) - code_frequency(k, VCTRL_LOW);
    v_lock = vctrl_for(k, f_target);
    direction = (v_lock > osc_vmid_v) ? -1.0 : 1.0;
    v_want = vctrl_for(k, f_target + direction * MISPLACED_BAND * span);
    plant.cp.level_offset_v = v_want - level_voltage(int'(presel));
    misplaced_hz = code_frequency(k, v_want) - f_target;
  endtask

  // Every count of a search runs on the levels as drawn, and only the preset
  // that the loop closes on is moved. The codes reach the plant through the
  // output flops, so the move waits two cycles.
  task automatic misplace_presets();
    bit placed;
    placed = 1'b0;
    while (misplacing) begin
      @(posedge clk_logic);
      if (logic_top.preparing && logic_top.applied) begin
        if (!placed) begin
          cycles(2);
          place_preset();
          placed = 1'b1;
        end
      end else if (logic_top.state != ST_CLOSE && logic_top.state != ST_LOCKED) begin
        plant.cp.level_offset_v = 0.0;
        placed = 1'b0;
      end
    end
    plant.cp.level_offset_v = 0.0;
  endtask

  // the misplaced tank must cross the lock window in fewer clean reads than lock needs
  task automatic check_misplaced(input string what, input int reference);
    real crossing_s;
    crossing_s = 2.0 * ld_window_s * 16.0 * reference_hz(reference) / magnitude(misplaced_hz);
    check(crossing_s < (LOCK_CYCLES - 1) * read_s(reference), {what, "_cannot_qualify"},
          $sformatf("offset_hz=%.4e crossing_ns=%.1f", misplaced_hz, crossing_s * 1.0e9));
  endtask

  task automatic wait_lock_level(input logic level, input real limit_s, output real waited_s);
    real t0;
    t0 = now_us();
    waited_s = -1.0;
    for (int n = 0; n < $rtoi(limit_s / read_s(misplace_reference)) + 2; n++) begin
      @(posedge clk_logic);
      if (lock === level) begin
        waited_s = (now_us() - t0) * 1.0e-6;
        return;
      end
    end
  endtask

  // Lock asserted with the pump held off must fall within the window crossing
  // at the drift measured over its first two reads, plus three reads.
  task automatic held_off_loss(input int reference, input real detune);
    real t_first, e_first, drift, limit_s, held_s;
    t_first = now_us();
    e_first = plant.pfd.phase_error_s;
    drift = 0.0;
    held_s = -1.0;
    for (int n = 1; n <= 4 * CROSSINGS * (LOCK_CYCLES + 2); n++) begin
      @(posedge clk_logic);
      if (n == 2) drift = (plant.pfd.phase_error_s - e_first) / ((now_us() - t_first) * 1.0e-6);
      if (lock === 1'b0) begin
        held_s = (now_us() - t_first) * 1.0e-6;
        break;
      end
    end
    check(magnitude(magnitude(drift) / detune - 1.0) < DRIFT_TOLERANCE, "held_off_drift",
          $sformatf("drift_ppm=%.1f detune_ppm=%.1f", drift * 1.0e6, detune * 1.0e6));
    limit_s = 2.0 * ld_window_s / (magnitude(drift) > 0.0 ? magnitude(drift) : detune)
            + 3.0 * read_s(reference);
    check(held_s >= 0.0 && held_s <= limit_s, "held_off_lock_lost",
          $sformatf("held_ns=%.1f limit_ns=%.1f", held_s * 1.0e9, limit_s * 1.0e9));
    $display("note case=timeout held_off_lock_ns=%.1f limit_ns=%.1f drift_ppm=%.1f detune_ppm=%.1f",
             held_s * 1.0e9, limit_s * 1.0e9, drift * 1.0e6, detune * 1.0e6);
  endtask

  // no lock ever: from a calibration to FAIL, from a wake to SEARCH first,
  // and a lock declared with the pump held off is lost and flagged
  task automatic case_timeout();
    real lock_us, relock_us, detune, qualification_s, limit_s, waited_s;
    bit  twice, searched, reached;
    int  reference;
    logic [15:0] status;
    begin_case("timeout");
    reference = middle_reference();
    misplace_reference = reference;

    // calibration, then CLOSE on a preset off the lock point
    clear_faults();
    plant.cp.stuck_off = 1'b1;
    misplaced_hz = 0.0;
    misplacing = 1'b1;
    fork
      misplace_presets();
    join_none
    expect_fail(reference, FAIL_TIMEOUT);
    check_misplaced("after_search", reference);

    // wake on a misplaced preset, one search, then FAIL
    misplacing = 1'b0;
    cycles(2);
    clear_faults();
    cold_start(reference, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    standby = 1'b1;
    #(10000.0);
    plant.cp.stuck_off = 1'b1;
    misplaced_hz = 0.0;
    misplacing = 1'b1;
    fork
      misplace_presets();
    join_none
    standby = 1'b0;
    wait_state(ST_CLOSE, 100, reached);
    check(reached, "wake_close");
    wait_state(ST_SEARCH, CLOSE_TIMEOUT + 10, reached);
    check(reached, "wake_timeout_to_search");
    check(lock === 1'b0, "wake_no_lock");
    check_misplaced("after_wake", reference);
    wait_lock(COLD_LIMIT, now_us(), lock_us, searched);
    check(lock_us < 0.0 && logic_top.state == ST_FAIL, "second_timeout_fail", describe());
    read_status(status);
    check(status[11:8] == FAIL_TIMEOUT, "second_timeout_cause", $sformatf("status=%h", status));
    misplacing = 1'b0;
    cycles(2);

    // Locked and settled, then the pump is held off and the tank detuned by a
    // few degrees, so that the phase crosses the window in CROSSINGS
    // qualifications. Lock falls, comes back once the phase has slipped a
    // cycle, and must fall again. A lock is qualified while the loop still
    // pulls in, so the pump is held off only after SETTLE_US, and the second
    // lock is judged on the drift measured while it is asserted.
    clear_faults();
    cold_start(reference, lock_us, twice);
    check(lock_us >= 0.0, "held_off_cold_lock", describe());
    if (lock_us >= 0.0) begin
      #(SETTLE_US * 1.0e3);
      check(lock === 1'b1, "held_off_settled_lock", describe());
      qualification_s = (LOCK_CYCLES + 2) * read_s(reference);
      detune = 2.0 * ld_window_s / (CROSSINGS * qualification_s);
      limit_s = 2.0 * ld_window_s / detune + 3.0 * read_s(reference);
      plant.cp.stuck_off = 1'b1;
      plant.osc.temp_offset_c = -detune / (osc_tc_ppm_per_c * 1.0e-6);
      wait_lock_level(1'b0, limit_s, waited_s);
      check(waited_s >= 0.0, "held_off_first_loss", $sformatf("limit_ns=%.1f", limit_s * 1.0e9));
      read_status(status);
      check(status[3] && !status[0], "held_off_first_loss_flagged", $sformatf("status=%h", status));
      write_register(REG_STATUS, 16'h0008);
      read_status(status);
      check(!status[3], "held_off_loss_cleared", $sformatf("status=%h", status));

      wait_lock_level(1'b1, 2.0 * read_s(reference) / 4.0 / detune + limit_s, waited_s);
      check(waited_s >= 0.0, "held_off_lock_declared", describe());
      if (waited_s >= 0.0) begin
        held_off_loss(reference, detune);
        read_status(status);
        check(status[3] && !status[0] && logic_top.state == ST_LOCKED, "held_off_loss_reported",
              $sformatf("status=%h", status));
      end
    end
    end_case();
  endtask

  // clk_logic must run in reset and in standby
  task automatic count_clock(input string what, input int reference);
    int  edges;
    real expected;
    edges = 0;
    fork
      begin
        #(2000.0);
      end
      forever @(posedge clk_logic) edges++;
    join_any
    disable fork;
    expected = 2.0e-6 * reference_hz(reference) / 4.0;
    check(magnitude(edges - expected) <= 1.0, {what, "_clock_running"},
          $sformatf("edges=%0d expected=%.1f", edges, expected));
    check(plant.refclk.stopped == 1'b0, {what, "_refclk_never_down"});
  endtask

  task automatic case_clock();
    real lock_us, relock_us;
    bit  twice, searched, reached;
    begin_case("clock");
    clear_faults();
    rst_n = 1'b0;
    set_reference(1000);
    count_clock("in_reset_pin", 1000);
    check(all_powered_down() && lock === 1'b0, "reset_pin_outputs");
    rst_n = 1'b1;
    count_clock("reset_state", 1000);
    check(logic_top.state == ST_RESET && all_powered_down(), "reset_state_outputs");
    cold_start(1000, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    standby = 1'b1;
    wait_state(ST_STANDBY, 100, reached);
    #(8000.0);
    count_clock("standby", 1000);
    check(all_powered_down(), "standby_outputs");
    standby = 1'b0;
    wait_lock(RELOCK_LIMIT, now_us(), relock_us, searched);
    check(relock_us >= 0.0, "wake_lock");
    end_case();
  endtask

  // ----------------------------------------------------------------------------
  // Selection
  // ----------------------------------------------------------------------------

  function automatic bit selected(input string wanted, input string name, input bit corner);
    return wanted == "all" || wanted == name || (wanted == "corner" && corner);
  endfunction

  // Every wait of a case is bounded in cycles, but a clock that stops would
  // leave a case waiting for ever.
  localparam real STOP_US = 20000.0;

  initial begin
    #(STOP_US * 1.0e3);
    $fatal(1, "tb_logic: case %s still running at %.0f us", case_name, STOP_US);
  end

  initial begin
    string wanted;
    bit    known;
    if (!$value$plusargs("case=%s", wanted)) $fatal(1, "tb_logic: no +case=NAME given");
    void'($value$plusargs("seed=%d", seed));
    // the plant's own initial blocks set its fault switches at time 0
    wait (loaded);
    #1.0;
    source.start(3.0e-9, reference_hz(1000));
    known = 1'b0;

    if (selected(wanted, "sweep", 1'b1))     begin known = 1'b1; case_sweep();     end
    if (selected(wanted, "chain", 1'b1))     begin known = 1'b1; case_chain();     end
    if (selected(wanted, "refchange", 1'b1)) begin known = 1'b1; case_refchange(); end
    if (selected(wanted, "drift", 1'b1))     begin known = 1'b1; case_drift();     end
    if (selected(wanted, "phases", 1'b1))    begin known = 1'b1; case_phases();    end
    if (selected(wanted, "trim", 1'b0))      begin known = 1'b1; case_trim();      end
    if (wanted == "trimrange")               begin known = 1'b1; case_trimrange(); end
    if (selected(wanted, "dead", 1'b0))      begin known = 1'b1; case_dead();      end
    if (selected(wanted, "stuck", 1'b0))     begin known = 1'b1; case_stuck();     end
    if (selected(wanted, "outside", 1'b0))   begin known = 1'b1; case_outside();   end
    if (selected(wanted, "timeout", 1'b0))   begin known = 1'b1; case_timeout();   end
    if (selected(wanted, "clock", 1'b0))     begin known = 1'b1; case_clock();     end

    if (!known) $fatal(1, "tb_logic: unknown case %s", wanted);
    $display("cases = %0d", cases_run);
    $display("failures = %0d", total_failures);
    $finish;
  end

endmodule
