// ----------------------------------------------------------------------------
// swathclock_logic.sv    sequencer, lock detection and registers
// ----------------------------------------------------------------------------

module swathclock_logic
  import swathclock_pkg::*;
(
  input  logic        clk_logic,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        standby,
  input  logic        fb,
  input  logic        ld,

  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  output logic [15:0] bank,
  output logic [3:0]  icp,
  output logic        pre,
  output logic [1:0]  presel,
  output logic        hold,
  output logic        ldclr,
  output logic        pd_bias,
  output logic        pd_vco,
  output logic        pd_div,
  output logic        pd_cp,
  output logic        pd_pfd,
  output logic        pd_drv,
  output logic        lock
);

  localparam int FINE_TARGET = COUNT_FRACTION * FINE_WINDOW;

  localparam logic [1:0] WINDOW_COARSE = 2'd0;
  localparam logic [1:0] WINDOW_FINE   = 2'd1;
  localparam logic [1:0] WINDOW_GAIN   = 2'd2;
  localparam logic [1:0] WINDOW_TRIM   = 2'd3;

  localparam logic [2:0] CMD_COARSE  = 3'd0;
  localparam logic [2:0] CMD_REFIT   = 3'd1;
  localparam logic [2:0] CMD_GAIN    = 3'd2;
  localparam logic [2:0] CMD_PREDICT = 3'd3;
  localparam logic [2:0] CMD_RENEW   = 3'd4;

  // ----------------------------------------------------------------------------
  // Reset and pin synchronisers
  // ----------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] enable_sync;
  logic [1:0] standby_sync;
  logic       enabled;
  logic       sleeping;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      enable_sync  <= 2'b00;
      standby_sync <= 2'b00;
    end else begin
      enable_sync  <= {enable_sync[0], enable};
      standby_sync <= {standby_sync[0], standby};
    end
  end

  assign enabled  = enable_sync[1];
  assign sleeping = standby_sync[1];

  // ----------------------------------------------------------------------------
  // Counter and arithmetic
  // ----------------------------------------------------------------------------

  logic                  count_start;
  logic [1:0]            count_window;
  logic                  count_done;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_half;

  swathclock_counter counter (
    .clk_logic (clk_logic),
    .rst_n     (reset_n),
    .fb        (fb),
    .start     (count_start),
    .window    (count_window),
    .done      (count_done),
    .count     (count),
    .half      (count_half)
  );

  logic                  calc_start;
  logic [2:0]            calc_command;
  logic                  calc_abort;
  logic [COUNT_BITS-1:0] calc_a;
  logic [COUNT_BITS-1:0] calc_b;
  logic [4:0]            calc_code;
  logic                  calc_busy;
  logic                  calc_done;
  logic                  calc_failed;
  fail_t                 calc_cause;
  logic [4:0]            start_code;
  logic [4:0]            target_code;
  logic [REF_BITS-1:0]   ref_cal;
  logic [23:0]           u0;
  logic [23:0]           a2;
  logic [24:0]           kt;
  logic [7:0]            dc;
  logic                  predicted;
  logic [4:0]            predicted_code;
  logic [3:0]            predicted_icp;
  logic [1:0]            predicted_presel;

  logic [REF_BITS-1:0]   ref_now;
  logic [REF_BITS-1:0]   ref_counted;
  logic                  ref_request;

  swathclock_calc calc (
    .clk_logic        (clk_logic),
    .rst_n            (reset_n),
    .start            (calc_start),
    .command          (calc_command),
    .abort            (calc_abort),
    .count_a          (calc_a),
    .count_b          (calc_b),
    .code             (calc_code),
    .ref_now          (ref_now),
    .ref_count        (ref_counted),
    .ref_changed      (ref_request),
    .busy             (calc_busy),
    .done             (calc_done),
    .failed           (calc_failed),
    .cause            (calc_cause),
    .start_code       (start_code),
    .target_code      (target_code),
    .ref_cal          (ref_cal),
    .u0               (u0),
    .a2               (a2),
    .kt               (kt),
    .dc               (dc),
    .predicted        (predicted),
    .predicted_code   (predicted_code),
    .predicted_icp    (predicted_icp),
    .predicted_presel (predicted_presel)
  );

  // ----------------------------------------------------------------------------
  // Register writes
  // ----------------------------------------------------------------------------

  logic auto_recal;
  logic recal_request;
  logic stable_request;
  logic loss_clear;

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      auto_recal     <= 1'b0;
      ref_now        <= REF_BITS'(REF_RESET);
      ref_request    <= 1'b0;
      recal_request  <= 1'b0;
      stable_request <= 1'b0;
      loss_clear     <= 1'b0;
    end else begin
      ref_request    <= 1'b0;
      recal_request  <= 1'b0;
      stable_request <= 1'b0;
      loss_clear     <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          REG_CONTROL: auto_recal <= reg_wdata[0];
          REG_COMMAND: begin
            recal_request  <= reg_wdata[0];
            stable_request <= reg_wdata[1];
          end
          // A reference outside the range or equal to the one in use is
          // refused, so it never opens the loop.
          REG_REFERENCE: if (reg_wdata >= 16'(REF_MIN) && reg_wdata <= 16'(REF_MAX)
                             && reg_wdata[REF_BITS-1:0] != ref_now) begin
            ref_now     <= reg_wdata[REF_BITS-1:0];
            ref_request <= 1'b1;
          end
          REG_STATUS: loss_clear <= reg_wdata[3];
          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  typedef enum logic [4:0] {
    PH_NONE,
    PH_LOW, PH_HIGH, PH_COARSE, PH_PAIR_UPPER, PH_PAIR_LOWER, PH_MOVE_DOWN, PH_BRACKET,
    PH_FIT_UPPER, PH_FIT_LOWER, PH_REFIT, PH_GAIN_LOW, PH_GAIN_HIGH, PH_GAIN,
    PH_PREP,
    PH_RENEW, PH_FOLD, PH_DOWN
  } phase_t;

  state_t state;
  phase_t phase;

  logic [7:0]            timer;
  logic [4:0]            search_code;
  logic [4:0]            pair_code;
  logic [1:0]            steps_done;
  logic [COUNT_BITS-1:0] first_count;
  logic [COUNT_BITS-1:0] count_high;
  logic [COUNT_BITS-1:0] count_low;
  logic [1:0]            count_presel;

  logic [4:0]            applied_code;
  logic [3:0]            applied_icp;
  logic [1:0]            applied_presel;
  logic                  applied;

  logic                  calibrated;
  logic                  cal_failed;
  fail_t                 fail_cause;
  logic                  loss;
  logic                  lock_ok;
  logic                  close_from_wake;
  logic [3:0]            clean_run;
  logic [1:0]            blank;
  logic                  dirty_last;
  logic                  calc_mine;
  logic                  renewing;
  logic                  renew_due;
  logic                  ref_pending;
  logic                  renew_unsteady;
  logic [1:0]            renew_tries;
  logic                  resume_search;
  logic [1:0]            search_restarts;

  // settle, then one window of the counter
  logic                  measuring;
  logic [4:0]            settle;
  logic                  counting;
  logic [1:0]            measure_window;
  logic                  measured;

  assign count_start  = measuring && settle == '0 && !counting;
  assign count_window = measure_window;
  assign measured     = measuring && counting && count_done;

  logic foreground_done;
  assign foreground_done = calc_done && calc_mine;

  logic [COUNT_BITS:0] half_twice;
  assign half_twice     = {count_half, 1'b0};
  assign renew_unsteady = half_twice > {1'b0, count} + (COUNT_BITS + 1)'(RENEW_HALF_SLACK)
                       || {1'b0, count} > half_twice + (COUNT_BITS + 1)'(RENEW_HALF_SLACK);

  logic background_predict;
  assign background_predict = calibrated && !predicted && !calc_busy && !calc_start && !calc_mine
                           && (state == ST_CLOSE || state == ST_LOCKED || state == ST_REFCHANGE
                               || ((state == ST_WAKE || state == ST_SEARCH) && phase == PH_PREP)
                               || (state == ST_STANDBY && phase == PH_DOWN));

  logic dirty;
  assign dirty = ld;

  logic [4:0] thermometer_code;

  task automatic measure(input logic [1:0] window);
    measuring      <= 1'b1;
    settle         <= 5'(SETTLE_CYCLES);
    counting       <= 1'b0;
    measure_window <= window;
  endtask

  task automatic issue(input logic [2:0] command, input logic [COUNT_BITS-1:0] a,
                       input logic [COUNT_BITS-1:0] b, input logic [4:0] code);
    calc_start   <= 1'b1;
    calc_command <= command;
    calc_a       <= a;
    calc_b       <= b;
    calc_code    <= code;
    calc_mine    <= 1'b1;
  endtask

  task automatic fail(input fail_t cause);
    state       <= ST_FAIL;
    phase       <= PH_NONE;
    cal_failed  <= 1'b1;
    fail_cause  <= cause;
    measuring   <= 1'b0;
    calibrated  <= 1'b0;
    ref_pending <= 1'b0;
  endtask

  task automatic restart();
    state      <= ST_POWER;
    phase      <= PH_NONE;
    timer      <= 8'(POWER_CYCLES - 1);
    calibrated <= 1'b0;
    cal_failed <= 1'b0;
    fail_cause <= FAIL_NONE;
    loss       <= 1'b0;
    lock_ok    <= 1'b0;
    measuring  <= 1'b0;
    calc_abort <= 1'b1;
    calc_mine  <= 1'b0;
    renewing   <= 1'b0;
    renew_due  <= 1'b0;
    search_restarts <= '0;
  endtask

  task automatic search();
    state           <= ST_SEARCH;
    phase           <= PH_LOW;
    search_code     <= 5'(LOW_CODE);
    count_presel    <= 2'(PRESEL_MID);
    calibrated      <= 1'b0;
    lock_ok         <= 1'b0;
    close_from_wake <= 1'b0;
    calc_abort      <= 1'b1;
    calc_mine       <= 1'b0;
    measure(WINDOW_COARSE);
  endtask

  task automatic prepare(input state_t next);
    state   <= next;
    phase   <= PH_PREP;
    applied <= 1'b0;
    lock_ok <= 1'b0;
  endtask

  task automatic close();
    state      <= ST_CLOSE;
    phase      <= PH_NONE;
    timer      <= '0;
    blank      <= 2'(CLOSE_BLANK);
    clean_run  <= '0;
    dirty_last <= 1'b0;
    lock_ok    <= 1'b0;
  endtask

  // loop open and precharged, counter held, until the stable write
  task automatic park(input logic resume);
    state         <= ST_REFCHANGE;
    phase         <= PH_NONE;
    lock_ok       <= 1'b0;
    measuring     <= 1'b0;
    resume_search <= resume;
    renewing      <= 1'b0;
    if (calc_mine) begin
      calc_abort <= 1'b1;
      calc_mine  <= 1'b0;
    end
  endtask

  // one count of the applied code at the counted level, folded into u0
  task automatic renew(input state_t where);
    state        <= where;
    phase        <= PH_RENEW;
    renew_tries  <= '0;
    lock_ok      <= 1'b0;
    count_presel <= 2'(PRESEL_MID);
    calc_abort   <= 1'b1;
    calc_mine    <= 1'b0;
    renewing     <= 1'b0;
    measure(WINDOW_FINE);
  endtask

  task automatic sleep(input logic renew_anchor);
    if (renew_anchor) begin
      renew(ST_STANDBY);
    end else begin
      state     <= ST_STANDBY;
      phase     <= PH_DOWN;
      lock_ok   <= 1'b0;
      measuring <= 1'b0;
    end
  endtask

  task automatic wake();
    if (!calibrated)      restart();
    else if (ref_pending) park(1'b0);
    else if (renew_due)   renew(ST_WAKE);
    else                  prepare(ST_WAKE);
  endtask

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      state           <= ST_RESET;
      phase           <= PH_NONE;
      timer           <= '0;
      search_code     <= 5'(SAFE_CODE);
      pair_code       <= '0;
      steps_done      <= '0;
      first_count     <= '0;
      count_high      <= '0;
      count_low       <= '0;
      count_presel    <= 2'(PRESEL_MID);
      applied_code    <= 5'(SAFE_CODE);
      applied_icp     <= 4'(SAFE_ICP);
      applied_presel  <= 2'(PRESEL_MID);
      applied         <= 1'b0;
      calibrated      <= 1'b0;
      cal_failed      <= 1'b0;
      fail_cause      <= FAIL_NONE;
      loss            <= 1'b0;
      lock_ok         <= 1'b0;
      close_from_wake <= 1'b0;
      clean_run       <= '0;
      blank           <= '0;
      dirty_last      <= 1'b0;
      calc_start      <= 1'b0;
      calc_command    <= CMD_PREDICT;
      calc_abort      <= 1'b0;
      calc_a          <= '0;
      calc_b          <= '0;
      calc_code       <= '0;
      calc_mine       <= 1'b0;
      renewing        <= 1'b0;
      renew_due       <= 1'b0;
      ref_pending     <= 1'b0;
      renew_tries     <= '0;
      resume_search   <= 1'b0;
      search_restarts <= '0;
      measuring       <= 1'b0;
      ref_counted     <= REF_BITS'(REF_RESET);
      settle          <= '0;
      counting        <= 1'b0;
      measure_window  <= WINDOW_COARSE;
    end else begin
      calc_start <= 1'b0;
      calc_abort <= 1'b0;

      if (foreground_done) calc_mine <= 1'b0;
      if (loss_clear)      loss      <= 1'b0;

      if (renewing && foreground_done) begin
        renewing  <= 1'b0;
        renew_due <= 1'b0;
      end

      // a request waits for its stable write in every state but RESET and FAIL
      if (ref_request && state != ST_RESET && state != ST_FAIL) ref_pending <= 1'b1;
      if (stable_request)                                        ref_pending <= 1'b0;

      // measurement in progress
      if (measuring) begin
        if (settle != '0)    settle   <= settle - 1'b1;
        else if (!counting)  counting <= 1'b1;
        else if (count_done) measuring <= 1'b0;
      end

      // A renewal is worked out at the reference of its own count, because
      // a request may reach the register as the arithmetic starts.
      if (count_start) ref_counted <= ref_now;

      // prediction whenever the anchor or the reference has moved
      if (background_predict) begin
        calc_start   <= 1'b1;
        calc_command <= CMD_PREDICT;
      end

      if (!enabled) begin
        if (state != ST_RESET) begin
          state      <= ST_RESET;
          phase      <= PH_NONE;
          lock_ok    <= 1'b0;
          measuring  <= 1'b0;
          calc_abort <= 1'b1;
          calc_mine  <= 1'b0;
          renewing   <= 1'b0;
        end
        ref_pending     <= 1'b0;
        renew_due       <= 1'b0;
        search_restarts <= '0;

      end else if (recal_request && state != ST_RESET) begin
        restart();

      // Every request parks the loop. An interrupted search starts again
      // after the stable write, and a LOCKED loop renews its anchor there.
      end else if (ref_request && state != ST_RESET && state != ST_FAIL) begin
        case (state)
          ST_SEARCH: begin
            if (search_restarts == 2'(RESTARTS_MAX)) begin
              calc_abort <= 1'b1;
              calc_mine  <= 1'b0;
              fail(FAIL_RESTARTS);
            end else begin
              search_restarts <= search_restarts + 1'b1;
              calibrated      <= 1'b0;
              park(1'b1);
            end
          end

          ST_POWER:  park(1'b1);

          ST_LOCKED: begin
            renew_due <= 1'b1;
            park(1'b0);
          end

          // the count is discarded and taken again after the stable write
          ST_STANDBY: if (phase == PH_RENEW) begin
            renew_due <= 1'b1;
            park(1'b0);
          end

          ST_REFCHANGE: ;

          default: park(1'b0);
        endcase

      end else begin
        case (state)

          ST_RESET: if (!sleeping) restart();

          ST_POWER: begin
            if (sleeping)                        sleep(1'b0);
            else if (timer == '0 && ref_pending) park(1'b1);
            else if (timer == '0)                search();
            else                                 timer <= timer - 1'b1;
          end

          // ----------------------------------------------------------------------------
          // Band search, gain and anchor
          // ----------------------------------------------------------------------------

          ST_SEARCH: begin
            if (sleeping) begin
              calc_abort <= 1'b1;
              calc_mine  <= 1'b0;
              sleep(1'b0);
            end else begin
              case (phase)
                PH_LOW: if (measured) begin
                  first_count <= count;
                  search_code <= 5'(HIGH_CODE);
                  phase       <= PH_HIGH;
                  measure(WINDOW_COARSE);
                end

                PH_HIGH: if (measured) begin
                  issue(CMD_COARSE, first_count, count, '0);
                  phase <= PH_COARSE;
                end

                PH_COARSE: if (foreground_done) begin
                  if (calc_failed) begin
                    fail(calc_cause);
                  end else begin
                    pair_code   <= start_code;
                    search_code <= start_code;
                    steps_done  <= '0;
                    phase       <= PH_PAIR_UPPER;
                    measure(WINDOW_FINE);
                  end
                end

                // code k counts higher than code k + 1
                PH_PAIR_UPPER: if (measured) begin
                  count_high  <= count;
                  search_code <= pair_code + 1'b1;
                  phase       <= PH_PAIR_LOWER;
                  measure(WINDOW_FINE);
                end

                PH_PAIR_LOWER: if (measured) begin
                  count_low <= count;
                  phase     <= PH_BRACKET;
                end

                PH_MOVE_DOWN: if (measured) begin
                  count_high <= count;
                  phase      <= PH_BRACKET;
                end

                // One count of a move is reused as the other end of the new
                // pair, so each step after the first takes one window.
                PH_BRACKET: begin
                  if ({1'b0, count_high} < {1'b0, count_low} + (COUNT_BITS + 1)'(STEP_MIN)) begin
                    fail(FAIL_STEP);
                  end else if (count_high >= COUNT_BITS'(FINE_TARGET - BRACKET_SLACK)
                               && count_low <= COUNT_BITS'(FINE_TARGET + BRACKET_SLACK)) begin
                    search_code <= pair_code;
                    phase       <= PH_FIT_UPPER;
                    measure(WINDOW_GAIN);
                  end else if (steps_done == 2'(SEARCH_STEPS - 1)) begin
                    fail(FAIL_NO_BRACKET);
                  end else if (count_low > COUNT_BITS'(FINE_TARGET)) begin
                    if (pair_code == 5'(HIGH_CODE - 1)) begin
                      fail(FAIL_NO_BRACKET);
                    end else begin
                      steps_done  <= steps_done + 1'b1;
                      pair_code   <= pair_code + 1'b1;
                      count_high  <= count_low;
                      search_code <= pair_code + 5'd2;
                      phase       <= PH_PAIR_LOWER;
                      measure(WINDOW_FINE);
                    end
                  end else begin
                    if (pair_code == 5'(LOW_CODE)) begin
                      fail(FAIL_NO_BRACKET);
                    end else begin
                      steps_done  <= steps_done + 1'b1;
                      pair_code   <= pair_code - 1'b1;
                      count_low   <= count_high;
                      search_code <= pair_code - 1'b1;
                      phase       <= PH_MOVE_DOWN;
                      measure(WINDOW_FINE);
                    end
                  end
                end

                // The bracketing pair is counted again in the long window,
                // because one step at W = 256 is only about 15 LSB, and the
                // error of C0/Cu reaches every prediction far from the anchor.
                PH_FIT_UPPER: if (measured) begin
                  count_high  <= count;
                  search_code <= pair_code + 1'b1;
                  phase       <= PH_FIT_LOWER;
                  measure(WINDOW_GAIN);
                end

                PH_FIT_LOWER: if (measured) begin
                  issue(CMD_REFIT, count_high, count, pair_code);
                  phase <= PH_REFIT;
                end

                PH_REFIT: if (foreground_done) begin
                  if (calc_failed) begin
                    fail(calc_cause);
                  end else begin
                    search_code  <= target_code;
                    count_presel <= 2'(PRESEL_GAIN_LOW);
                    phase        <= PH_GAIN_LOW;
                    measure(WINDOW_TRIM);
                  end
                end

                PH_GAIN_LOW: if (measured) begin
                  count_low    <= count;
                  count_presel <= 2'(PRESEL_GAIN_HIGH);
                  phase        <= PH_GAIN_HIGH;
                  measure(WINDOW_TRIM);
                end

                PH_GAIN_HIGH: if (measured) begin
                  issue(CMD_GAIN, count, count_low, search_code);
                  phase <= PH_GAIN;
                end

                PH_GAIN: if (foreground_done) begin
                  if (calc_failed) begin
                    fail(calc_cause);
                  end else begin
                    calibrated      <= 1'b1;
                    renew_due       <= 1'b0;
                    search_restarts <= '0;
                    prepare(ST_SEARCH);
                  end
                end

                default: ;
              endcase
            end
          end

          // ----------------------------------------------------------------------------
          // Closing the loop, lock and loss of lock
          // ----------------------------------------------------------------------------

          ST_CLOSE: begin
            timer <= timer + 1'b1;
            if (blank != '0) begin
              blank <= blank - 1'b1;
            end else if (dirty) begin
              clean_run <= '0;
            end else if (clean_run == 4'(LOCK_CYCLES - 1)) begin
              state      <= ST_LOCKED;
              lock_ok    <= 1'b1;
              dirty_last <= 1'b0;
              clean_run  <= '0;
            end else begin
              clean_run <= clean_run + 1'b1;
            end

            if (sleeping) begin
              sleep(1'b0);
            end else if (timer == 8'(CLOSE_TIMEOUT - 1)) begin
              if (close_from_wake) search();
              else                 fail(FAIL_TIMEOUT);
            end
          end

          ST_LOCKED: begin
            dirty_last <= dirty;
            if (dirty) begin
              clean_run <= '0;
              if (dirty_last && lock_ok) begin
                loss    <= 1'b1;
                lock_ok <= 1'b0;
              end
            end else if (!lock_ok) begin
              if (clean_run == 4'(LOCK_CYCLES - 1)) lock_ok <= 1'b1;
              else                                   clean_run <= clean_run + 1'b1;
            end

            if (sleeping) begin
              sleep(calibrated);
            end else if (dirty && dirty_last && lock_ok && auto_recal) begin
              search();
            end
          end

          // ----------------------------------------------------------------------------
          // Reference change, standby and wake
          // ----------------------------------------------------------------------------

          // A due renewal waits for the stable write before the blocks are
          // powered down, so that it counts on a settled reference.
          ST_REFCHANGE: begin
            if (ref_pending) begin
              if (sleeping && (resume_search || !calibrated || !renew_due)) sleep(1'b0);
            end else if (resume_search || !calibrated) begin
              if (sleeping) sleep(1'b0);
              else          search();
            end else if (sleeping) begin
              sleep(renew_due);
            end else begin
              wake();
            end
          end

          // The renewal runs on when the pin moves, in STANDBY or in WAKE,
          // so that a short standby still wakes on a renewed anchor.
          ST_STANDBY, ST_WAKE: begin
            if (phase == PH_RENEW || phase == PH_FOLD) begin
              if (sleeping) state <= ST_STANDBY;
              else          state <= ST_WAKE;
              // A count whose halves disagree was taken on a moving source
              // and is taken again, so that it never reaches the anchor.
              if (phase == PH_RENEW && measured && renew_unsteady
                  && renew_tries != 2'(RENEW_TRIES - 1)) begin
                renew_tries <= renew_tries + 1'b1;
                measure(WINDOW_FINE);
              end else if (phase == PH_RENEW && measured) begin
                phase <= PH_FOLD;
                if (count != '0 && !renew_unsteady) begin
                  issue(CMD_RENEW, count, '0, applied_code);
                  renewing <= 1'b1;
                end else begin
                  renew_due <= 1'b0;
                end
              end else if (phase == PH_FOLD && !renewing) begin
                if (sleeping) phase <= PH_DOWN;
                else          wake();
              end
            end else if (state == ST_STANDBY) begin
              if (!sleeping) wake();
            end else if (sleeping) begin
              sleep(calibrated && renew_due);
            end
          end

          ST_FAIL: ;

          default: restart();
        endcase

        // codes applied from the prediction, then the precharge settles
        if ((state == ST_WAKE || state == ST_SEARCH) && phase == PH_PREP && !sleeping) begin
          if (!applied) begin
            if (predicted && !calc_busy && !calc_start) begin
              applied_code   <= predicted_code;
              applied_icp    <= predicted_icp;
              applied_presel <= predicted_presel;
              applied        <= 1'b1;
              timer          <= 8'(WAKE_CYCLES - 1);
            end
          end else if (!predicted) begin
            applied <= 1'b0;
          end else if (timer == '0) begin
            close_from_wake <= state == ST_WAKE;
            close();
          end else begin
            timer <= timer - 1'b1;
          end
        end
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Outputs to the analog blocks, from flops
  // ----------------------------------------------------------------------------

  logic powered;
  logic pump_on;
  logic preparing;
  logic renewal_count;

  assign preparing = phase == PH_PREP && (state == ST_WAKE || state == ST_SEARCH);
  assign pump_on   = state == ST_CLOSE || state == ST_LOCKED;
  assign renewal_count = phase == PH_RENEW && (state == ST_STANDBY || state == ST_WAKE);
  assign powered   = state == ST_POWER || state == ST_SEARCH || state == ST_CLOSE
                  || state == ST_LOCKED || state == ST_REFCHANGE || state == ST_WAKE
                  || (state == ST_STANDBY && phase == PH_RENEW);

  always_comb begin
    if (state == ST_SEARCH && !preparing)
      thermometer_code = search_code;
    else if (state == ST_RESET || state == ST_FAIL || state == ST_POWER)
      thermometer_code = state == ST_POWER ? 5'(LOW_CODE) : 5'(SAFE_CODE);
    else
      thermometer_code = applied_code;
  end

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      bank    <= ~(16'hffff << SAFE_CODE);
      icp     <= 4'(SAFE_ICP);
      pre     <= 1'b1;
      presel  <= 2'(PRESEL_MID);
      hold    <= 1'b1;
      ldclr   <= 1'b0;
      pd_bias <= 1'b1;
      pd_vco  <= 1'b1;
      pd_div  <= 1'b1;
      pd_cp   <= 1'b1;
      pd_pfd  <= 1'b1;
      pd_drv  <= 1'b1;
      lock    <= 1'b0;
    end else begin
      bank    <= thermometer_code >= 5'd16 ? 16'hffff : ~(16'hffff << thermometer_code);
      icp     <= pump_on || (preparing && applied) ? applied_icp : 4'(SAFE_ICP);
      pre     <= !pump_on;
      presel  <= state == ST_SEARCH && !preparing ? count_presel
               : preparing && applied             ? applied_presel
               :                                    2'(PRESEL_MID);
      hold    <= !(state == ST_POWER || state == ST_SEARCH && !preparing || pump_on
                   || renewal_count);
      ldclr   <= pump_on ? !ldclr : ldclr;
      pd_bias <= !powered;
      pd_vco  <= !powered;
      pd_div  <= !powered;
      pd_cp   <= !powered;
      pd_pfd  <= !powered;
      pd_drv  <= !powered;
      lock    <= state == ST_LOCKED && lock_ok;
    end
  end

  // ----------------------------------------------------------------------------
  // Register reads, one cycle after the address
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        REG_CONTROL:   reg_rdata <= {15'd0, auto_recal};
        REG_REFERENCE: reg_rdata <= 16'(ref_now);
        REG_STATUS:    reg_rdata <= {3'd0, ref_pending, fail_cause, state, loss, cal_failed,
                                     calibrated, lock};
        REG_REF_CAL:   reg_rdata <= 16'(ref_cal);
        REG_U0_LOW:    reg_rdata <= u0[15:0];
        REG_U0_HIGH:   reg_rdata <= 16'(u0[23:16]);
        REG_A2_LOW:    reg_rdata <= a2[15:0];
        REG_A2_HIGH:   reg_rdata <= 16'(a2[23:16]);
        REG_KT_LOW:    reg_rdata <= kt[15:0];
        REG_KT_HIGH:   reg_rdata <= {{7{kt[24]}}, kt[24:16]};
        REG_GAIN:      reg_rdata <= 16'(dc);
        REG_CODES:     reg_rdata <= {2'd0, presel, icp, 3'd0, thermometer_code};
        REG_COUNT:     reg_rdata <= 16'(count);
        default:       reg_rdata <= '0;
      endcase
    end
  end

endmodule
