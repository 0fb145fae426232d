`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_det_m: the two detectors, RC-averaged to differential levels.
//
//   xorpd, sel = 0:  x_q = K_0 skew                      (mean of the edge skews)
//   xorpd, sel = 1:  x_q = K_1 (D_I - D_Q) / 100          (I.Qb against Ib.Q)
//   dutydet:         x_d = K_d (D_I - 50) / 100           (I against its complement)
// swap exchanges a detector's inputs: its signal changes sign, its own
// offset (a knob, default 0) does not. K_0, K_1, K_d are the cells' measured
// gains; the RC settling of the averaging is not modelled (the logic waits
// longer than it; the transistor iq bench checks the waits).
module zq_det_m import zq_params::*; (
  input  logic det_sel,
  input  logic det_swap,
  input  real  skew_s,
  input  real  duty_i_pct,
  input  real  duty_q_pct,
  input  real  quad_offset_v,
  input  real  duty_offset_v,
  output real  x_quad,
  output real  x_duty
);
  real s;
  always @* begin
    s = det_sel ? P_XOR_K1 * (duty_i_pct - duty_q_pct) / 100.0 : P_XOR_K0 * skew_s;
    x_quad = (det_swap ? -s : s) + quad_offset_v;
    s = P_DDET_K * (duty_i_pct - 50.0) / 100.0;
    x_duty = (det_swap ? -s : s) + duty_offset_v;
  end
endmodule
