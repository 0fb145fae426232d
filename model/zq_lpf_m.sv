`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_lpf_m: the loop filter (zq_lpf) as its state equations.
//
//   C2 dv2/dt = i_cp - (v2 - v1)/R1        v2 = vctrl
//   C1 dv1/dt = (v2 - v1)/R1               v1 = C1's plate
// solved exactly for a constant i_cp over each interval: the charge
//   (C1 v1 + C2 v2) grows by i_cp dt, and the difference d = v2 - v1 relaxes
//   with tau = R1 C1 C2 / (C1 + C2) to d_inf = i_cp R1 C1 / (C1 + C2).
// Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2/(C1 + C2))): zero at
// 1/(2 pi R1 C1), pole at (C1 + C2)/(2 pi R1 C1 C2).
// hold = 1 ties v2 and v1 to vmid with the switches' measured time constants.
// vctrl_f = vctrl through the replica's RC (pole P_F_POLE_F).
// R1, C1, C2 and the time constants are the cell's, fitted from its AC and
// transient runs at the corner.
module zq_lpf_m import zq_params::*; (
  input  logic tick,
  input  logic hold,
  input  real  i_cp,
  output real  vctrl,
  output real  vc1,
  output real  vctrl_f
);
  real t_last, i_old, c, tau, d, d_inf, vavg, dt, a;
  logic hold_old;
  // the exponentials of the last interval length (the same numbers as
  // computed anew: most intervals are one tick)
  real dt_tau = -1.0, e_tau, dt_pole = -1.0, a_pole;

  task automatic advance(input real dt_s, input real i, input logic h);
    if (dt_s <= 0.0) return;
    if (h) begin
      // held at vmid, nothing moves (vmid + 0 e^(-dt/tau) is vmid)
      if (!(vctrl == P_VMID && vc1 == P_VMID)) begin
        vctrl = P_VMID + (vctrl - P_VMID) * $exp(-dt_s / P_TAU_HOLD2);
        vc1   = P_VMID + (vc1 - P_VMID) * $exp(-dt_s / P_TAU_HOLD1);
      end
    end else begin
      c = P_C1 + P_C2;
      tau = P_R1 * P_C1 * P_C2 / c;
      vavg = (P_C1 * vc1 + P_C2 * vctrl) / c + i * dt_s / c;
      d_inf = i * P_R1 * P_C1 / c;
      if (dt_s != dt_tau) begin
        e_tau = $exp(-dt_s / tau);
        dt_tau = dt_s;
      end
      d = d_inf + (vctrl - vc1 - d_inf) * e_tau;
      vctrl = vavg + d * P_C1 / c;
      vc1 = vavg - d * P_C2 / c;
    end
    if (vctrl_f != vctrl) begin          // vctrl_f + 0 a is vctrl_f
      if (dt_s != dt_pole) begin
        a_pole = 1.0 - $exp(-dt_s * 2.0 * 3.14159265358979 * P_F_POLE_F);
        dt_pole = dt_s;
      end
      a = a_pole;
      vctrl_f = vctrl_f + (vctrl - vctrl_f) * a;
    end
  endtask

  // the loop bench's operating point: the filter charged to v, no difference
  task automatic preset(input real v);
    vctrl = v; vc1 = v; vctrl_f = v;
  endtask

  initial begin
    vctrl = P_VMID; vc1 = P_VMID; vctrl_f = P_VMID;
    t_last = 0.0; i_old = 0.0; hold_old = 1'b1;
  end

  real t_now;
  always @(tick or i_cp or hold) begin
    t_now = $realtime * 1e-12;
    dt = t_now - t_last;
    advance(dt, i_old, hold_old);
    t_last = t_now;
    i_old = i_cp;
    hold_old = hold;
  end
endmodule
