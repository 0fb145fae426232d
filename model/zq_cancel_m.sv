`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_cancel_m: the feed-forward cancellation path (replica, mixer, TIA,
// oscan, VGA, one delay cell's vcan leg).
//
//   x(t)    = integral of (f_rep - f)/f_rep dt     (the tap's timing error, s;
//             a ring faster than its replica's setting puts edges early)
//   f_rep   = the ring's frequency low-passed at the replica's control pole
//             (vctrl_f, P_F_POLE_F)
//   v_tia   = K_conv x                              (mixer and TIA, V per s)
//   v_hp    = high-pass of v_tia at f_hp            (oscan's proportional gm)
//   vcan    = vcan0 + cancel_en G(code) v_hp        (VGA, G per code)
//   G(code) = G_u (24 + m)(1 + 4/3 e) f/1 GHz       (zq_vga's code: m = vga_gain[4:0],
//             e = vga_gain[5]; its unit current comes from a switched-capacitor
//             reference clocked by the ring, so G is in proportion to the ring's
//             frequency f; G_u per unit and GHz from benches/unit/vga_gain.sp)
//   t_corr  = K_dc (vcan - vcan0)                   (delay cell, s per V)
//   path gain = K_conv G(code) K_dc                 (1 is full cancellation)
// Observables only: the loop does not see the path (vcan drives delay cells
// after the ring). vcan0 is drawn at vmid here (zq_core makes it from the
// bias through zq_vcref): vcan_v - P_VMID is the path's output; K_dc is the
// ring's delay-cell slope measured about the real vcan0.
module zq_cancel_m import zq_params::*; #(
  parameter real DT_PS = 10.0
) (
  input  logic       tick,
  input  logic       cancel_en,
  input  logic [5:0] vga_gain,
  input  real        f_hz,
  output real        vcan_v,
  output real        t_corr_s,
  output real        path_gain
);
  real x, f_rep, v_tia, v_tia_old, v_hp, dt, a_rep, a_hp, g, f_set;
  logic [5:0] gain_set;                // the code g and path_gain were computed at
  logic       gain_ok, out_off;        // g set once; vcan_v and t_corr_s set with cancel_en = 0
  initial begin
    gain_ok = 1'b0; out_off = 1'b0; f_set = 0.0;
    dt = DT_PS * 1e-12;
    a_rep = 1.0 - $exp(-dt * 2.0 * 3.14159265358979 * P_F_POLE_F);
    a_hp = $exp(-dt * 2.0 * 3.14159265358979 * P_CANC_FHP);
    x = 0.0; f_rep = 0.0; v_tia = 0.0; v_tia_old = 0.0; v_hp = 0.0;
    vcan_v = P_VMID; t_corr_s = 0.0; path_gain = 0.0;
  end
  always @(tick) begin
    if (f_hz > 0.0) begin
      if (f_rep == 0.0) f_rep = f_hz;
      f_rep = f_rep + (f_hz - f_rep) * a_rep;
      x = x + (f_rep - f_hz) / f_rep * dt;
      v_tia = P_CANC_CONV * x;
      // first-order high-pass: v_hp' = v_tia' - 2 pi f_hp v_hp
      v_hp = a_hp * (v_hp + v_tia - v_tia_old);
      v_tia_old = v_tia;
    end
    // the outputs (each the same number when its inputs stay: computed
    // only when they move)
    if (!gain_ok || vga_gain !== gain_set || (f_hz > 0.0 && f_hz != f_set)) begin
      g = P_VGA_GU * (24.0 + vga_gain[4:0]) * (vga_gain[5] ? 7.0 / 3.0 : 1.0) * f_hz / 1e9;
      path_gain = P_CANC_CONV * g * P_DCELL_K;
      gain_set = vga_gain;
      f_set = f_hz;
      gain_ok = 1'b1;
    end
    if (!(out_off && cancel_en === 1'b0)) begin
      vcan_v = P_VMID + (cancel_en ? g * v_hp : 0.0);
      t_corr_s = P_DCELL_K * (vcan_v - P_VMID);
      out_off = (cancel_en === 1'b0);
    end
  end
endmodule
