`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_pfdcp_m: the tri-state PFD (zq_pfd) and the charge pump (zq_cp).
//
//   up rises at ref's rising edge, dn at fb's; once both are high they fall
//   t_rst,up and t_rst,dn later (the measured reset pulse, so there is no
//   dead zone). The pump's current is
//     i_cp = cp_en * (up * I_up(vctrl) - dn * I_dn(vctrl))
//   with I_up and I_dn the measured currents over the control window (their
//   difference is the pump's mismatch). Per reference cycle the filter gets
//     Q = I_up (max(e, 0) + t_rst,up) - I_dn (max(-e, 0) + t_rst,dn),
//     e = t_fb - t_ref  (the phase error: > 0 when fb lags),
//   delivered as the current pulses themselves (zq_lpf_m integrates them).
// loop_open = 1 keeps the pump's charge out of the filter.
module zq_pfdcp_m import zq_params::*; (
  input  logic refclk,
  input  logic fb,
  input  logic cp_en,
  input  logic loop_open,
  input  real  vctrl,
  output logic up,
  output logic dn,
  output real  i_cp,        // A, into vctrl
  output real  e_s,         // phase error of the last completed cycle, s (t_fb - t_ref)
  output real  q_cycle,     // pump charge of that cycle, C
  output logic pair         // toggles when a cycle completes (both pulses over)
);
  real t_ref, t_fb, t_both, wu, wd;
  logic resetting;

  function automatic real tab(input integer which, input real v);
    integer i, k;
    real vv;
    vv = v;
    if (vv < P_CP_V[0]) vv = P_CP_V[0];                   // the table's ends: no extrapolation
    if (vv > P_CP_V[P_NCP - 1]) vv = P_CP_V[P_NCP - 1];
    k = 0;
    for (i = 0; i < P_NCP - 1; i++) if (vv >= P_CP_V[i]) k = i;
    if (which == 0)
      return P_IUP[k] + (P_IUP[k + 1] - P_IUP[k]) * (vv - P_CP_V[k]) / (P_CP_V[k + 1] - P_CP_V[k]);
    return P_IDN[k] + (P_IDN[k + 1] - P_IDN[k]) * (vv - P_CP_V[k]) / (P_CP_V[k + 1] - P_CP_V[k]);
  endfunction

  function automatic real pump(input logic u, input logic d, input real v);
    real i;
    i = 0.0;
    if (u) i = i + tab(0, v);
    if (d) i = i - tab(1, v);
    // the pump cannot drive its output past the rails
    if (v >= P_VDD && i > 0.0) i = 0.0;
    if (v <= 0.0 && i < 0.0) i = 0.0;
    return i;
  endfunction

  initial begin
    up = 1'b0; dn = 1'b0; resetting = 1'b0; pair = 1'b0;
    i_cp = 0.0; e_s = 0.0; q_cycle = 0.0;
    t_ref = 0.0; t_fb = 0.0;
  end

  always @(posedge refclk) if (!up && !resetting) begin
    t_ref = $realtime * 1e-12;
    up = 1'b1;
  end

  always @(posedge fb) if (!dn && !resetting) begin
    t_fb = $realtime * 1e-12;
    dn = 1'b1;
  end

  // both high: the delayed reset
  always @(up, dn) if (up && dn && !resetting) begin
    resetting = 1'b1;
    t_both = $realtime * 1e-12;
    fork
      begin #(P_TRST_UP_S * 1e12) up = 1'b0; end
      begin #(P_TRST_DN_S * 1e12) dn = 1'b0; end
    join
    e_s = t_fb - t_ref;
    wu = t_both + P_TRST_UP_S - t_ref;
    wd = t_both + P_TRST_DN_S - t_fb;
    q_cycle = tab(0, vctrl) * wu - tab(1, vctrl) * wd;
    resetting = 1'b0;
    pair = ~pair;
  end

  always @(up, dn, cp_en, loop_open)
    i_cp = (cp_en && !loop_open) ? pump(up, dn, vctrl) : 0.0;
endmodule
