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
  real   change_worst;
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
    change_worst = -1.0;
  endtask

  task automatic end_case();
    string line;
    line = $sformatf("CASE name=%s failures=%0d", case_name, failures);
    if (relock_worst >= 0.0) line = {line, $sformatf(" relock_us=%.4f", relock_worst)};
    if (coldstart_worst >= 0.0) line = {line, $sformatf(" coldstart_us=%.4f", coldstart_worst)};
    if (change_worst >= 0.0) line = {line, $sformatf(" change_us=%.4f", change_worst)};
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

  // The trim case moves the oscillator's centre so that every code is reached
  // from a reference inside the range. The plant keeps its law until told.
  real centre_hz = 0.0;

  task automatic set_centre(input real scale);
    osc_f0_hz = centre_hz * scale;
    plant.osc.law_known = 1'b0;
  endtask

  task automatic clear_faults();
    plant.osc.dead          = 1'b0;
    plant.osc.stuck_line    = -1;
    plant.osc.stuck_value   = 0;
    plant.osc.temp_offset_c = 0.0;
    plant.cp.stuck_off      = 1'b0;
    plant.cp.level_offset_v = 0.0;
    plant.lpf.standby_set   = 1'b0;
    set_centre(1.0);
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
      #(1000.0);
      write_register(REG_COMMAND, 16'h0002);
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

  // lock after a stable write, which may renew the anchor first
  task automatic note_change(input string what, input real relock_us, input bit searched,
                             input int reference);
    check(relock_us >= 0.0, {what, "_locked"}, $sformatf("state=%0d", logic_top.state));
    check(!searched, {what, "_no_search"});
    if (relock_us >= 0.0) begin
      if (relock_us > change_worst) change_worst = relock_us;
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
        note_change($sformatf("locked_change_%0d", references[i]), relock_us, searched,
                    references[i]);
      end else begin
        standby_wake((i % 4 == 1) ? vdd_v : 0.0, (i % 4 == 3) ? vdd_v : 0.0, 12.0, references[i],
                     relock_us, searched);
        note_relock($sformatf("standby_change_%0d", references[i]), relock_us, searched,
                    references[i]);
      end
      if (relock_us < 0.0) break;
    end

    // a release during the renewal count finishes the renewal in WAKE
    if (relock_us >= 0.0) begin
      read_register(REG_U0_LOW, u0_before);
      standby_wake(vdd_v, vdd_v, 1.0, 0, relock_us, searched);
      note_change("renewal_in_wake", relock_us, searched, 1024);
      read_register(REG_U0_LOW, u0_after);
      $display("note case=chain renewal_in_wake u0_low_before=%h after=%h", u0_before, u0_after);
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
    note_change("request_first_up", relock_us, searched, 1024);
    change_locked(976, 0.2, relock_us, searched);
    note_change("request_first_down", relock_us, searched, 976);

    // move first without auto-recalibration: the request still recovers it
    set_reference(1000);
    cycles(200);
    write_register(REG_REFERENCE, 16'd1000);
    wait_state(ST_REFCHANGE, 10, reached);
    check(reached, "move_first_refchange");
    #(2000.0);
    write_register(REG_COMMAND, 16'h0002);
    wait_lock(RELOCK_LIMIT, written_us, relock_us, searched);
    note_change("move_first", relock_us, searched, 1000);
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
    #(1000.0);
    write_register(REG_COMMAND, 16'h0002);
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
    dc_expected = TRIM_WINDOW * secant * dv / (4.0 * reference_hz(reference));
    // Icp*K that TRIM_P stands for, with the pump unit and level step of this corner
    code_ideal = TRIM_P * 1.0e6 / (TRIM_WINDOW * dv * secant) - cp_i0_a / cp_iu_a;
    tolerance = 0.5 + (code_ideal + cp_i0_a / cp_iu_a) * 2.0 / dc_expected;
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
      set_centre(1.0);
      set_centre(16.0 * reference_hz(REF_RESET) / position_frequency(k, centre_voltage()));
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
  // Reference writes in every state
  // ----------------------------------------------------------------------------

  localparam real SLOW_US        = 30.0;   // settling of the slow source
  localparam real SETTLED_US     = 2.0;    // request to stable write, source already moved
  localparam int  RENEWAL_SPAN   = 560;    // standby entry to the end of the renewal, cycles
  localparam int  PARK_CYCLES    = 4;      // write to a parked loop

  // phases of the sequencer, as numbered in swathclock_logic
  localparam int  PHASE_MOVE_DOWN = 6;
  localparam int  PHASE_PREP     = 14;
  localparam int  PHASE_RENEW    = 15;
  localparam int  PHASE_FOLD     = 16;
  localparam int  PHASE_DOWN     = 17;

  int  stride = 8;                          // per-cycle sweeps take every stride-th cycle
  bit  watching = 1'b0;

  task automatic request(input int reference);
    write_register(REG_REFERENCE, 16'(reference));
  endtask

  task automatic stable();
    write_register(REG_COMMAND, 16'h0002);
  endtask

  function automatic int phase_now();
    return int'(logic_top.phase);
  endfunction

  function automatic bit parked();
    return logic_top.state == ST_REFCHANGE && lock === 1'b0 && pre === 1'b1 && hold === 1'b1;
  endfunction

  // no window counted, loop open and lock low while the source moves
  task automatic watch_parked(input string what);
    int counted, closed;
    counted = 0;
    closed = 0;
    cycles(PARK_CYCLES);
    while (watching) begin
      @(posedge clk_logic);
      if (logic_top.measuring) counted++;
      if (lock !== 1'b0 || pre !== 1'b1) closed++;
    end
    check(counted == 0, {what, "_no_count_while_moving"}, $sformatf("cycles=%0d", counted));
    check(closed == 0, {what, "_open_while_moving"}, $sformatf("cycles=%0d", closed));
  endtask

  // the source moved linearly in 0.25 us steps over settle_us
  task automatic slew_reference(input int reference, input real settle_us, input string what);
    real from_hz, to_hz;
    int  steps;
    from_hz = source.freq_hz;
    to_hz = reference_hz(reference);
    steps = $rtoi(settle_us / 0.25);
    watching = 1'b1;
    fork
      watch_parked(what);
    join_none
    for (int i = 1; i <= steps; i++) begin
      #(250.0);
      source.set_frequency(from_hz + (to_hz - from_hz) * i / steps);
    end
    #(250.0);
    watching = 1'b0;
    cycles(2);
  endtask

  // request, slow move, stable write; the lock is timed from the stable write
  task automatic slow_change(input string what, input int reference, output real lock_us,
                             output bit searched, input int limit = RELOCK_LIMIT);
    request(reference);
    cycles(PARK_CYCLES);
    check(parked() || logic_top.state == ST_STANDBY, {what, "_request_parked"}, describe());
    slew_reference(reference, SLOW_US, what);
    stable();
    wait_lock(limit, written_us, lock_us, searched);
  endtask

  task automatic check_ref_cal(input string what, input int reference);
    logic [15:0] value;
    read_register(REG_REF_CAL, value);
    check(value == 16'(reference), {what, "_ref_cal"}, $sformatf("ref_cal=%0d expected=%0d",
                                                                  value, reference));
  endtask

  task automatic enter_standby(input real vctrl_v, input real vz_v);
    plant.lpf.standby_set   = 1'b1;
    plant.lpf.standby_vctrl = vctrl_v;
    plant.lpf.standby_vz    = vz_v;
    @(negedge clk_logic);
    standby = 1'b1;
  endtask

  task automatic release_standby();
    @(negedge clk_logic);
    standby = 1'b0;
  endtask

  // Powered down with the renewal folded in and the prediction for the
  // present reference made. A release before that waits for the prediction.
  task automatic wait_powered_down(input string what);
    bit down;
    down = 1'b0;
    for (int n = 0; n < 4 * RENEWAL_SPAN && !down; n++) begin
      @(posedge clk_logic);
      down = all_powered_down() && logic_top.state == ST_STANDBY && phase_now() == PHASE_DOWN
          && logic_top.predicted && !logic_top.calc_busy;
    end
    check(down, {what, "_powered_down"}, describe());
  endtask

  // gives up at FAIL, or at a lock after the state has been left
  task automatic wait_phase(input state_t target, input int wanted, input int limit,
                            output bit reached);
    bit seen;
    reached = 1'b0;
    seen = 1'b0;
    for (int n = 0; n < limit && !reached; n++) begin
      @(posedge clk_logic);
      reached = logic_top.state == target && phase_now() == wanted;
      seen |= logic_top.state == target;
      if (logic_top.state == ST_FAIL || (seen && logic_top.state != target && lock === 1'b1))
        break;
    end
  endtask

  // temperature moved while locked, 3 C every 0.5 us
  task automatic ramp_temperature(input real to_c);
    real from_c;
    int  steps;
    from_c = plant.osc.temp_offset_c;
    steps = $rtoi(magnitude(to_c - from_c) / 3.0 + 0.5);
    for (int i = 1; i <= steps; i++) begin
      #(500.0);
      plant.osc.temp_offset_c = from_c + (to_c - from_c) * i / steps;
    end
    plant.osc.temp_offset_c = to_c;
    #(2000.0);
  endtask

  // two-write protocol with a source settling over SLOW_US, in each state
  task automatic case_protocol();
    real lock_us, relock_us;
    bit  twice, searched, reached, counted;
    begin_case("protocol");
    clear_faults();
    cold_start(1000, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    if (lock_us >= 0.0) begin
      coldstart_worst = lock_us;

      slow_change("locked", 1016, relock_us, searched);
      note_change("locked", relock_us, searched, 1016);

      enter_standby(vdd_v, 0.0);
      #(9000.0);
      release_standby();
      wait_state(ST_CLOSE, 200, reached);
      check(reached, "close_reached", describe());
      slow_change("close", 1000, relock_us, searched);
      note_change("close", relock_us, searched, 1000);

      enter_standby(0.0, vdd_v);
      #(9000.0);
      release_standby();
      wait_state(ST_WAKE, 10, reached);
      check(reached, "wake_reached", describe());
      slow_change("wake", 1016, relock_us, searched);
      note_change("wake", relock_us, searched, 1016);

      // a second request while parked
      request(1000);
      slew_reference(1000, SLOW_US / 2.0, "refchange_first");
      request(1008);
      cycles(PARK_CYCLES);
      check(parked(), "refchange_second_parked", describe());
      slew_reference(1008, SLOW_US / 2.0, "refchange_second");
      stable();
      wait_lock(RELOCK_LIMIT, written_us, relock_us, searched);
      note_change("refchange", relock_us, searched, 1008);

      // during the renewal count: parked, then counted again before power-down
      enter_standby(0.0, 0.0);
      wait_phase(ST_STANDBY, PHASE_RENEW, 100, reached);
      cycles(100);
      check(reached && logic_top.measuring, "renewal_count_reached", describe());
      request(1016);
      cycles(PARK_CYCLES);
      check(parked(), "standby_count_request_parked", describe());
      slew_reference(1016, SLOW_US, "standby_count");
      stable();
      counted = 1'b0;
      for (int n = 0; n < 4 * RENEWAL_SPAN && phase_now() != PHASE_DOWN; n++) begin
        @(posedge clk_logic);
        if (logic_top.renewal_count) counted = 1'b1;
      end
      check(counted, "standby_count_repeated", describe());
      check(all_powered_down(), "standby_count_powered_down", describe());
      #(2000.0);
      release_standby();
      wait_lock(RELOCK_LIMIT, now_us(), relock_us, searched);
      note_relock("standby_count", relock_us, searched, 1016);

      // powered down
      enter_standby(vdd_v, vdd_v);
      #(9000.0);
      check(all_powered_down(), "standby_down_reached", describe());
      request(1000);
      slew_reference(1000, SLOW_US, "standby_down");
      check(all_powered_down(), "standby_down_stays_down", describe());
      stable();
      #(1000.0);
      release_standby();
      wait_lock(RELOCK_LIMIT, now_us(), relock_us, searched);
      note_relock("standby_down", relock_us, searched, 1000);
    end

    // POWER and SEARCH, which search again on the written reference
    reset_logic(1000);
    enable = 1'b1;
    wait_state(ST_POWER, 20, reached);
    check(reached, "power_reached", describe());
    slow_change("power", 1016, lock_us, searched, COLD_LIMIT);
    check(lock_us >= 0.0, "power_locked", describe());
    if (lock_us >= 0.0) begin
      check_lock("power", 1016);
      check_ref_cal("power", 1016);
    end

    reset_logic(1016);
    enable = 1'b1;
    wait_state(ST_SEARCH, 100, reached);
    cycles(1500);
    check(reached && logic_top.state == ST_SEARCH, "search_reached", describe());
    slow_change("search", 1000, lock_us, searched, COLD_LIMIT);
    check(lock_us >= 0.0, "search_locked", describe());
    if (lock_us >= 0.0) begin
      check_lock("search", 1000);
      check_ref_cal("search", 1000);
    end
    end_case();
  endtask

  // a host that keeps writing during SEARCH ends it in FAIL with its own cause
  task automatic case_restarts();
    real lock_us;
    bit  reached, searched;
    int  reference;
    logic [15:0] status;
    begin_case("restarts");
    clear_faults();
    reset_logic(1000);
    enable = 1'b1;
    wait_state(ST_SEARCH, 100, reached);
    reference = 1000;
    for (int i = 1; i <= RESTARTS_MAX + 1; i++) begin
      cycles(400 + 397 * i);
      check(logic_top.state == ST_SEARCH, $sformatf("write_%0d_in_search", i), describe());
      reference = (reference == 1000) ? 1008 : 1000;
      request(reference);
      set_reference(reference);
      cycles(PARK_CYCLES);
      if (i <= RESTARTS_MAX) begin
        check(parked(), $sformatf("write_%0d_parked", i), describe());
        #(SETTLED_US * 1.0e3);
        stable();
        wait_state(ST_SEARCH, 10, reached);
        check(reached, $sformatf("write_%0d_search_again", i), describe());
      end
    end
    check(logic_top.state == ST_FAIL, "fail_state", describe());
    read_status(status);
    check(status[2] && !status[1] && !status[0], "fail_status", $sformatf("status=%h", status));
    check(status[11:8] == FAIL_RESTARTS, "fail_cause",
          $sformatf("cause=%0d expected=%0d", status[11:8], FAIL_RESTARTS));
    check(pre === 1'b1 && all_powered_down() && lock === 1'b0, "fail_outputs");

    write_register(REG_COMMAND, 16'h0001);
    cycles(2);
    wait_lock(COLD_LIMIT, now_us(), lock_us, searched);
    check(lock_us >= 0.0, "recalibrated", describe());
    if (lock_us >= 0.0) begin
      check_lock("recalibrated", reference);
      check_ref_cal("recalibrated", reference);
    end
    end_case();
  endtask

  // a write at every stride-th cycle across the renewal at standby entry,
  // with 60 C of drift while locked before each standby
  task automatic case_renewal();
    real lock_us, relock_us;
    bit  twice, searched;
    int  reference, other;
    begin_case("renewal");
    clear_faults();
    cold_start(1000, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    reference = 1000;
    for (int n = 0; n <= RENEWAL_SPAN && lock_us >= 0.0; n += stride) begin
      ramp_temperature(plant.osc.temp_offset_c > 30.0 ? 0.0 : 60.0);
      check(lock === 1'b1, $sformatf("entry_%0d_locked_after_drift", n), describe());
      other = (reference == 1000) ? 1012 : 1000;
      enter_standby((n % 2) * vdd_v, ((n / 2) % 2) * vdd_v);
      cycles(n);
      request(other);
      set_reference(other);
      #(SETTLED_US * 1.0e3);
      stable();
      wait_powered_down($sformatf("entry_%0d", n));
      #(2000.0);
      release_standby();
      wait_lock(RELOCK_LIMIT, now_us(), relock_us, searched);
      note_relock($sformatf("entry_%0d", n), relock_us, searched, other);
      $display("note case=renewal entry=%0d relock_us=%.4f code=%0d", n, relock_us, bank_code());
      reference = other;
      if (relock_us < 0.0) break;
    end
    end_case();
  endtask

  // a write in each phase of SEARCH, cold and after a loss of lock with
  // auto-recalibration; the search starts again on the written reference
  localparam int PHASE_LAST = PHASE_PREP;

  // A write that lands once SEARCH has handed over to CLOSE parks as a wake
  // on the finished anchor, so only a parked search must store the written
  // reference.
  task automatic write_in_search(input string what, input int reference, output bit written);
    real lock_us;
    bit  searched, from_search;
    request(reference);
    set_reference(reference);
    cycles(PARK_CYCLES);
    check(parked(), {what, "_parked"}, describe());
    from_search = logic_top.resume_search;
    #(SETTLED_US * 1.0e3);
    stable();
    wait_lock(COLD_LIMIT, written_us, lock_us, searched);
    check(lock_us >= 0.0, {what, "_locked"}, describe());
    if (lock_us >= 0.0) begin
      check_lock(what, reference);
      if (from_search) check_ref_cal(what, reference);
      else             check(!searched, {what, "_no_search"}, describe());
    end
    written = lock_us >= 0.0;
  endtask

  task automatic case_searchwrite(input bit after_loss);
    real lock_us;
    bit  twice, searched, reached, written;
    int  reference;
    begin_case(after_loss ? "searchloss" : "searchcold");
    clear_faults();
    reference = 1000;
    if (after_loss) begin
      cold_start(reference, lock_us, twice);
      check(lock_us >= 0.0, "cold_lock", describe());
      write_register(REG_CONTROL, 16'h0001);
    end
    // The move that loses lock is larger than the loop can follow. A
    // downward move of the pair is made by the first pair only when the
    // coarse fit lands high, so that phase may not be visited.
    for (int wanted = 1; wanted <= PHASE_LAST; wanted++) begin
      if (after_loss) begin
        reference = (reference == 1000) ? 1020 : 1000;
        set_reference(reference);
      end else begin
        reference = (reference == 1000) ? 1012 : 1000;
        reset_logic(reference);
        enable = 1'b1;
        reference = (reference == 1000) ? 1012 : 1000;
      end
      wait_phase(ST_SEARCH, wanted, COLD_LIMIT, reached);
      check(reached || wanted == PHASE_MOVE_DOWN, $sformatf("phase_%0d_visited", wanted),
            describe());
      // The register follows the source even where the phase is skipped, so
      // that the next request differs from it.
      if (!reached) begin
        $display("note case=%s phase=%0d not visited", case_name, wanted);
        wait_lock(COLD_LIMIT, now_us(), lock_us, searched);
        if (after_loss) begin
          request(reference);
          #(SETTLED_US * 1.0e3);
          stable();
          wait_lock(COLD_LIMIT, written_us, lock_us, searched);
        end
        continue;
      end
      if (wanted == PHASE_LAST) begin
        while (!logic_top.applied && logic_top.state == ST_SEARCH) @(posedge clk_logic);
      end
      write_in_search($sformatf("phase_%0d", wanted), reference, written);
      if (!written && after_loss) break;
    end

    // every stride-th cycle from the codes applied to CLOSE at the end of a search
    if (!after_loss) begin
      for (int n = 0; n <= WAKE_CYCLES + 2; n += stride) begin
        reset_logic(reference);
        enable = 1'b1;
        wait_phase(ST_SEARCH, PHASE_LAST, COLD_LIMIT, reached);
        while (!logic_top.applied && logic_top.state == ST_SEARCH) @(posedge clk_logic);
        cycles(n);
        reference = (reference == 1000) ? 1012 : 1000;
        write_in_search($sformatf("applied_%0d", n), reference, written);
      end
    end
    end_case();
  endtask

  // a write at every stride-th cycle from 0 to 16 after the standby release,
  // the reference moved in standby, and across WAKE after a stable write
  task automatic case_wakewrite();
    real lock_us, relock_us;
    bit  twice, searched, reached;
    int  reference, other;
    begin_case("wakewrite");
    clear_faults();
    cold_start(1000, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    reference = 1000;
    for (int n = 0; n <= 16 && lock_us >= 0.0; n += stride) begin
      other = (reference == 1000) ? 1012 : 1000;
      enter_standby((n % 2) * vdd_v, 0.0);
      #(9000.0);
      set_reference(other);
      #(1000.0);
      release_standby();
      cycles(n);
      request(other);
      cycles(PARK_CYCLES);
      if (n <= WAKE_CYCLES)
        check(parked(), $sformatf("wake_%0d_request_parked", n), describe());
      #(SETTLED_US * 1.0e3);
      stable();
      wait_lock(RELOCK_LIMIT, written_us, relock_us, searched);
      note_change($sformatf("wake_%0d", n), relock_us, searched, other);
      reference = other;
      if (relock_us < 0.0) break;
    end

    // on the REFCHANGE to WAKE path, after the codes are applied
    for (int n = 0; n <= WAKE_CYCLES + 2 && lock_us >= 0.0; n += stride) begin
      other = (reference == 1000) ? 1012 : 1000;
      request(other);
      set_reference(other);
      #(SETTLED_US * 1.0e3);
      stable();
      reached = 1'b0;
      for (int i = 0; i < RENEWAL_SPAN && !reached; i++) begin
        @(posedge clk_logic);
        reached = logic_top.state == ST_WAKE && logic_top.preparing && logic_top.applied;
      end
      check(reached, $sformatf("path_%0d_applied", n), describe());
      cycles(n);
      request(reference);
      set_reference(reference);
      cycles(PARK_CYCLES);
      check(parked(), $sformatf("path_%0d_request_parked", n), describe());
      #(SETTLED_US * 1.0e3);
      stable();
      wait_lock(RELOCK_LIMIT, written_us, relock_us, searched);
      note_change($sformatf("path_%0d", n), relock_us, searched, reference);
      if (relock_us < 0.0) break;
    end
    end_case();
  endtask

  // A reference moved without a write during the renewal count. The logic
  // cannot see the move, so the loop must only end locked, by a wake or a
  // search, and the late request with its stable write must then lock on the
  // moved source within the band limit. A move that the renewal refuses as
  // gross leaves an anchor labelled with the old reference, so that write
  // may search again.
  task automatic case_moved();
    real lock_us, relock_us, position;
    bit  twice, searched, reached;
    int  moves[2] = '{1004, 1024};
    begin_case("moved");
    clear_faults();
    cold_start(1000, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    for (int i = 0; i < 2 && lock_us >= 0.0; i++) begin
      enter_standby(vdd_v, 0.0);
      wait_phase(ST_STANDBY, PHASE_RENEW, 100, reached);
      cycles(SETTLE_CYCLES + FINE_WINDOW / 2);
      check(reached && logic_top.measuring, $sformatf("move_%0d_in_count", moves[i]), describe());
      set_reference(moves[i]);
      #(9000.0);
      release_standby();
      wait_lock(COLD_LIMIT, now_us(), lock_us, searched);
      check(lock_us >= 0.0, $sformatf("move_%0d_locked", moves[i]), describe());
      if (lock_us < 0.0) break;
      position = band_position(bank_code(), 16.0 * reference_hz(moves[i]));
      $display("note case=moved move=%0d searched=%0d lock_us=%.3f position=%.3f", moves[i],
               searched, lock_us, position);

      request(moves[i]);
      #(SETTLED_US * 1.0e3);
      stable();
      wait_lock(COLD_LIMIT, written_us, relock_us, searched);
      check(relock_us >= 0.0, $sformatf("move_%0d_written_locked", moves[i]), describe());
      if (relock_us >= 0.0) check_lock($sformatf("move_%0d_written", moves[i]), moves[i]);
      $display("note case=moved move=%0d written searched=%0d lock_us=%.3f", moves[i], searched,
               relock_us);
      lock_us = relock_us;
      if (lock_us < 0.0) break;

      request(1000);
      set_reference(1000);
      #(SETTLED_US * 1.0e3);
      stable();
      wait_lock(RELOCK_LIMIT, written_us, relock_us, searched);
      note_change($sformatf("move_%0d_back", moves[i]), relock_us, searched, 1000);
      lock_us = relock_us;
    end
    end_case();
  endtask

  // 60 C while locked, then a standby short enough to stop the renewal
  // part way, a discarded renewal and a release during the fold
  task automatic case_shortstandby();
    real lock_us, relock_us;
    bit  twice, searched, reached;
    begin_case("shortstandby");
    clear_faults();
    cold_start(1000, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    if (lock_us >= 0.0) begin
      ramp_temperature(60.0);
      check(lock === 1'b1, "locked_after_60c", describe());
      enter_standby(vdd_v, vdd_v);
      wait_phase(ST_STANDBY, PHASE_RENEW, 100, reached);
      cycles(60);
      check(reached, "short_in_count", describe());
      release_standby();
      wait_lock(RELOCK_LIMIT, now_us(), relock_us, searched);
      note_change("short", relock_us, searched, 1000);

      ramp_temperature(0.0);
      enter_standby(0.0, 0.0);
      wait_phase(ST_STANDBY, PHASE_RENEW, 100, reached);
      cycles(100);
      request(1012);
      set_reference(1012);
      #(SETTLED_US * 1.0e3);
      stable();
      wait_powered_down("discarded");
      #(2000.0);
      release_standby();
      wait_lock(RELOCK_LIMIT, now_us(), relock_us, searched);
      note_relock("discarded", relock_us, searched, 1012);

      ramp_temperature(60.0);
      enter_standby(vdd_v, 0.0);
      wait_phase(ST_STANDBY, PHASE_FOLD, 2 * RENEWAL_SPAN, reached);
      cycles(20);
      check(reached, "fold_reached", describe());
      release_standby();
      wait_lock(RELOCK_LIMIT, now_us(), relock_us, searched);
      note_change("fold", relock_us, searched, 1012);
    end
    end_case();
  endtask

  // out-of-range and equal writes leave the loop and the anchor alone
  task automatic hold_locked(input string what, input logic [15:0] value);
    int opened;
    logic [15:0] readback;
    write_register(REG_REFERENCE, value);
    opened = 0;
    for (int n = 0; n < 200; n++) begin
      @(posedge clk_logic);
      if (lock !== 1'b1 || logic_top.state != ST_LOCKED) opened++;
    end
    check(opened == 0, {what, "_stays_locked"}, $sformatf("value=%0d cycles=%0d", value, opened));
    read_register(REG_REFERENCE, readback);
    check(readback == 16'd1000, {what, "_refused"}, $sformatf("reference=%0d", readback));
  endtask

  task automatic case_register();
    real lock_us, relock_us;
    bit  twice, searched;
    logic [15:0] status, readback;
    logic [15:0] outside[6] = '{16'd960, 16'd1040, 16'(REF_MIN - 1), 16'(REF_MAX + 1), 16'd0,
                                16'h83e8};
    begin_case("register");
    clear_faults();
    cold_start(1000, lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    if (lock_us >= 0.0) begin
      for (int i = 0; i < 6; i++) hold_locked($sformatf("locked_%0d", outside[i]), outside[i]);
      hold_locked("equal", 16'd1000);

      enter_standby(vdd_v, 0.0);
      #(9000.0);
      write_register(REG_REFERENCE, 16'd960);
      write_register(REG_REFERENCE, 16'd1040);
      read_register(REG_REFERENCE, readback);
      read_status(status);
      check(readback == 16'd1000 && !status[12] && all_powered_down(), "standby_refused",
            $sformatf("reference=%0d status=%h", readback, status));
      release_standby();
      wait_lock(RELOCK_LIMIT, now_us(), relock_us, searched);
      note_relock("standby_outside", relock_us, searched, 1000);
      check_ref_cal("standby_outside", 1000);

      // written back, then a stable write on the cycle after the request
      hold_locked("written_back", 16'd1000);
      request(1024);
      set_reference(1024);
      stable();
      wait_lock(RELOCK_LIMIT, written_us, relock_us, searched);
      note_change("early_stable", relock_us, searched, 1024);
    end
    end_case();
  endtask

  // The target nearest a half code of the set's own law, from a cold start
  // and by a locked change, checked against the band limit.
  function automatic real code_position(input int reference);
    real low, high, middle, f;
    f = 16.0 * reference_hz(reference);
    low = -1.0;
    high = 17.0;
    for (int i = 0; i < 60; i++) begin
      middle = 0.5 * (low + high);
      if (position_frequency(middle, centre_voltage()) > f) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  task automatic case_halfcode();
    real lock_us, relock_us, k, distance, best[2];
    bit  twice, searched;
    int  chosen[2];
    begin_case("halfcode");
    clear_faults();
    best = '{1.0, 1.0};
    chosen = '{REF_RESET, REF_RESET};
    for (int reference = REF_MIN; reference <= REF_MAX; reference++) begin
      k = code_position(reference);
      distance = magnitude(k - $floor(k) - 0.5);
      if (distance < best[0]) begin
        if ($floor(k) != $floor(code_position(chosen[0]))) begin
          best[1] = best[0];
          chosen[1] = chosen[0];
        end
        best[0] = distance;
        chosen[0] = reference;
      end else if (distance < best[1] && $floor(k) != $floor(code_position(chosen[0]))) begin
        best[1] = distance;
        chosen[1] = reference;
      end
    end
    for (int i = 0; i < 2; i++)
      $display("note case=halfcode reference=%0d k=%.4f", chosen[i], code_position(chosen[i]));

    cold_start(chosen[0], lock_us, twice);
    check(lock_us >= 0.0, "cold_lock", describe());
    if (lock_us >= 0.0) begin
      coldstart_worst = lock_us;
      check_lock("cold", chosen[0]);
      $display("note case=halfcode cold code=%0d position=%.4f", bank_code(),
               band_position(bank_code(), 16.0 * reference_hz(chosen[0])));
      change_locked(chosen[1], 0.2, relock_us, searched);
      note_change("changed", relock_us, searched, chosen[1]);
      $display("note case=halfcode changed code=%0d position=%.4f", bank_code(),
               band_position(bank_code(), 16.0 * reference_hz(chosen[1])));
      standby_wake(0.0, vdd_v, 12.0, 0, relock_us, searched);
      note_relock("wake", relock_us, searched, chosen[1]);
    end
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
  localparam real STOP_US = 60000.0;

  initial begin
    #(STOP_US * 1.0e3);
    $fatal(1, "tb_logic: case %s still running at %.0f us", case_name, STOP_US);
  end

  initial begin
    string wanted;
    bit    known;
    if (!$value$plusargs("case=%s", wanted)) $fatal(1, "tb_logic: no +case=NAME given");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("stride=%d", stride));
    if (stride < 1) $fatal(1, "tb_logic: stride %0d below 1", stride);
    // the plant's own initial blocks set its fault switches at time 0
    wait (loaded);
    #1.0;
    centre_hz = osc_f0_hz;
    source.start(3.0e-9, reference_hz(1000));
    known = 1'b0;

    if (selected(wanted, "sweep", 1'b1))     begin known = 1'b1; case_sweep();     end
    if (selected(wanted, "chain", 1'b1))     begin known = 1'b1; case_chain();     end
    if (selected(wanted, "refchange", 1'b1)) begin known = 1'b1; case_refchange(); end
    if (selected(wanted, "drift", 1'b1))     begin known = 1'b1; case_drift();     end
    if (selected(wanted, "phases", 1'b1))    begin known = 1'b1; case_phases();    end
    if (selected(wanted, "shortstandby", 1'b1)) begin known = 1'b1; case_shortstandby(); end
    if (selected(wanted, "halfcode", 1'b1))  begin known = 1'b1; case_halfcode();  end
    if (selected(wanted, "protocol", 1'b0))  begin known = 1'b1; case_protocol();  end
    if (selected(wanted, "restarts", 1'b0))  begin known = 1'b1; case_restarts();  end
    if (selected(wanted, "renewal", 1'b0))   begin known = 1'b1; case_renewal();   end
    if (selected(wanted, "searchcold", 1'b0)) begin known = 1'b1; case_searchwrite(1'b0); end
    if (selected(wanted, "searchloss", 1'b0)) begin known = 1'b1; case_searchwrite(1'b1); end
    if (selected(wanted, "wakewrite", 1'b0)) begin known = 1'b1; case_wakewrite(); end
    if (selected(wanted, "moved", 1'b0))     begin known = 1'b1; case_moved();     end
    if (selected(wanted, "register", 1'b0))  begin known = 1'b1; case_register();  end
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
