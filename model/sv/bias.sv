// ----------------------------------------------------------------------------
// bias.sv    constant-gm bias, start-up delay after power-down
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module bias_model (
  input  logic pd,
  output logic ready
);
  import swathclock_params::*;
  import swathclock_trajectory::*;

  // +plant_warm starts the bias as if it had been on before time 0
  bit warm;

  initial ready = 1'b0;

  // start-up timer, left to run out when superseded
  longint due_fs = -1;
  event   done;
  bit     started = 1'b0;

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
        if (now_fs() == due_fs) -> done;
      end
    join_none
  endtask

  always begin
    if (!started) begin
      warm = $test$plusargs("plant_warm");
      wait (loaded);
      started = 1'b1;
    end
    wait (pd === 1'b0);
    if (warm && $realtime == 0.0) begin
      ready = 1'b1;
    end else begin
      arm(bias_start_s * 1.0e9);
      @(done or pd);
      due_fs = -1;
      if (pd === 1'b0) ready = 1'b1;
    end
    wait (pd !== 1'b0);
    ready = 1'b0;
  end

endmodule
