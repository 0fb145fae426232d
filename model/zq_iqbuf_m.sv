`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_iqbuf_m: the I and Q delay cells and buffers (zq_dcell, zq_iqbuf) with
// their duty and skew trims, as the edge errors they leave at the receivers.
//
//   D_I = 50 % + d_I0 + s_d (dt_i - 32) + d_b,   D_Q = 50 % + d_Q0 + s_d (dt_q - 32) + d_b
//   skew (mean of rising and falling) = t_0 + s_k (sk_q - sk_i)
//   rising-edge error  = skew + (D_Q - D_I) T / 2
//   falling-edge error = skew - (D_Q - D_I) T / 2      (design review DR-5)
// s_d (% a code) and s_k (s a code) are the measured steps of zq_iqbuf's
// trims, d_b its measured duty at mid code less 50 %; d_I0, d_Q0, t_0 are the
// scenario's untrimmed errors (knobs of zq_core_m).
module zq_iqbuf_m import zq_params::*; (
  input  logic [5:0] dt_i,
  input  logic [4:0] sk_i,
  input  logic [5:0] dt_q,
  input  logic [4:0] sk_q,
  input  real        f_hz,
  input  real        duty_i0_pct,
  input  real        duty_q0_pct,
  input  real        skew0_ps,
  output real        duty_i_pct,
  output real        duty_q_pct,
  output real        skew_s,         // mean skew, s (Q after I beyond T/4)
  output real        err_rise_s,
  output real        err_fall_s
);
  real t_per;
  // the duties and the skew when a code or a knob moves; the edge errors
  // also when the ring's frequency moves (at every tick)
  always @(dt_i, sk_i, dt_q, sk_q, duty_i0_pct, duty_q0_pct, skew0_ps) begin
    duty_i_pct = 50.0 + duty_i0_pct + P_DT_STEP_PCT * ($itor(dt_i) - 32.0) + P_IQ_DUTY_BIAS_PCT;
    duty_q_pct = 50.0 + duty_q0_pct + P_DT_STEP_PCT * ($itor(dt_q) - 32.0) + P_IQ_DUTY_BIAS_PCT;
    skew_s = skew0_ps * 1e-12 + P_SK_STEP_S * ($itor(sk_q) - $itor(sk_i));
  end
  always @(f_hz, duty_i_pct, duty_q_pct, skew_s) begin
    t_per = (f_hz > 0.0) ? 1.0 / f_hz : 0.0;
    err_rise_s = skew_s + (duty_q_pct - duty_i_pct) / 100.0 * t_per / 2.0;
    err_fall_s = skew_s - (duty_q_pct - duty_i_pct) / 100.0 * t_per / 2.0;
  end
endmodule
