// ----------------------------------------------------------------------------
// swathclock_model.sv    real-number plant with the IP's digital pins
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module swathclock_model (
  input  logic        refin,
  input  logic [15:0] b,
  input  logic [3:0]  icp,
  input  logic        pre,
  input  logic [1:0]  presel,
  input  logic        hold,
  input  logic        ldclr,
  input  logic        pd_bias,
  input  logic        pd_vco,
  input  logic        pd_div,
  input  logic        pd_cp,
  input  logic        pd_pfd,
  input  logic        pd_drv,
  output logic        ld,
  output logic        clk_logic,
  output logic        fb,
  output logic        tap
);
  import swathclock_params::*;

  initial load_from_plusarg();

  // ----------------------------------------------------------------------------
  // Nets between blocks
  // ----------------------------------------------------------------------------

  logic ref_buf;
  logic bias_ready;
  logic up;
  logic dn;
  logic precharge;
  logic running;
  real  current;
  real  level;
  real  vctrl;
  real  vz;
  real  seg_t0, seg_a, seg_b, seg_g, seg_tau;
  int   seg_id;
  real  plan_t0, plan_phase, plan_f, plan_k1, plan_k2;
  real  plan_a, plan_b, plan_g, plan_tau, plan_sa, plan_stau;
  int   plan_id;

  // ----------------------------------------------------------------------------
  // Blocks
  // ----------------------------------------------------------------------------

  bias_model bias (
    .pd    (pd_bias),
    .ready (bias_ready)
  );

  refclk_model refclk (
    .refin     (refin),
    .ref_buf   (ref_buf),
    .clk_logic (clk_logic)
  );

  pfd_model pfd (
    .ref_buf (ref_buf),
    .fb      (fb),
    .ldclr   (ldclr),
    .pd      (pd_pfd),
    .up      (up),
    .dn      (dn),
    .ld      (ld)
  );

  cp_model cp (
    .up         (up),
    .dn         (dn),
    .icp        (icp),
    .pre        (pre),
    .presel     (presel),
    .pd         (pd_cp),
    .bias_ready (bias_ready),
    .vctrl      (vctrl),
    .current    (current),
    .precharge  (precharge),
    .level      (level)
  );

  lpf_model lpf (
    .current   (current),
    .precharge (precharge),
    .level     (level),
    .pd_cp     (pd_cp),
    .seg_t0    (seg_t0),
    .seg_a     (seg_a),
    .seg_b     (seg_b),
    .seg_g     (seg_g),
    .seg_tau   (seg_tau),
    .seg_id    (seg_id),
    .vctrl     (vctrl),
    .vz        (vz)
  );

  osc_model osc (
    .b          (b),
    .pd         (pd_vco),
    .bias_ready (bias_ready),
    .seg_t0     (seg_t0),
    .seg_a      (seg_a),
    .seg_b      (seg_b),
    .seg_g      (seg_g),
    .seg_tau    (seg_tau),
    .seg_id     (seg_id),
    .running    (running),
    .plan_t0    (plan_t0),
    .plan_phase (plan_phase),
    .plan_f     (plan_f),
    .plan_k1    (plan_k1),
    .plan_k2    (plan_k2),
    .plan_a     (plan_a),
    .plan_b     (plan_b),
    .plan_g     (plan_g),
    .plan_tau   (plan_tau),
    .plan_sa    (plan_sa),
    .plan_stau  (plan_stau),
    .plan_id    (plan_id)
  );

  div_model div (
    .hold       (hold),
    .pd         (pd_div),
    .bias_ready (bias_ready),
    .running    (running),
    .plan_t0    (plan_t0),
    .plan_phase (plan_phase),
    .plan_f     (plan_f),
    .plan_k1    (plan_k1),
    .plan_k2    (plan_k2),
    .plan_a     (plan_a),
    .plan_b     (plan_b),
    .plan_g     (plan_g),
    .plan_tau   (plan_tau),
    .plan_sa    (plan_sa),
    .plan_stau  (plan_stau),
    .plan_id    (plan_id),
    .fb         (fb),
    .tap        (tap)
  );

endmodule
