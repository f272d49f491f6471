// ----------------------------------------------------------------------------
// cp.sv    charge pump current and precharge selection
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module cp_model (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] icp,
  input  logic       pre,
  input  logic [1:0] presel,
  input  logic       pd,
  input  logic       bias_ready,
  input  real        vctrl,
  output real        current,
  output logic       precharge,
  output real        level
);
  import swathclock_params::*;

  // +cp_stuck_off keeps every pump branch off
  bit  stuck_off;
  real level_offset_v = 0.0;    // +cp_level_offset_v=V, error of every precharge level

  initial begin
    current = 0.0;
    precharge = 1'b0;
    level = 0.0;
    stuck_off = $test$plusargs("cp_stuck_off");
    void'($value$plusargs("cp_level_offset_v=%f", level_offset_v));
  end

  function automatic real mean_current();
    int code;
    code = $isunknown(icp) ? 0 : int'(icp);
    return cp_i0_a + code * cp_iu_a;
  endfunction

  // (i_up - i_dn)/mean, taken at the vctrl of the last filter event
  function automatic real mismatch();
    return cp_mismatch + cp_mismatch_per_v * (vctrl - osc_vmid_v);
  endfunction

  function automatic real precharge_level();
    case ($isunknown(presel) ? 2'd0 : presel)
      2'd0:    return pre_frac0 * vdd_v + level_offset_v;
      2'd1:    return pre_frac1 * vdd_v + level_offset_v;
      2'd2:    return pre_frac2 * vdd_v + level_offset_v;
      default: return pre_frac3 * vdd_v + level_offset_v;
    endcase
  endfunction

  always @(up or dn or icp or pre or presel or pd or bias_ready or stuck_off or level_offset_v
           or loaded) begin
    real i_up;
    real i_dn;
    if (loaded) begin
      i_up = mean_current() * (1.0 + mismatch() / 2.0);
      i_dn = mean_current() * (1.0 - mismatch() / 2.0);
      precharge = (pd === 1'b0) && (pre === 1'b1);
      level = precharge_level();
      if (pd === 1'b0 && pre === 1'b0 && bias_ready === 1'b1 && !stuck_off)
        current = (up === 1'b1 ? i_up : 0.0) - (dn === 1'b1 ? i_dn : 0.0);
      else
        current = 0.0;
    end
  end

endmodule
