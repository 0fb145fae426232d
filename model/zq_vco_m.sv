`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_vco_m: the ring (zq_ring with its loads) as a phase integrator.
//
//   f(t)   = F_b(vctrl) * K_trk(vtrk) * K_T(T) * K_sup(vddring) * (1 + step/100)
//   phi(t) = integral of f dt            (ring cycles; the VCO's phase, theta = 2 pi phi)
//
// F_b(v) is the measured tuning curve of band b over the control window
// (P_F, P_NVC points a band, linear between points and along the end
// segments beyond them), so the oscillator gain Kvco(v) = dF_b/dv is the
// measured one everywhere in the window (review R2). K_trk, K_T and K_sup
// are the measured relative factors of the tracking leg, temperature and the
// ring's rail, each 1 at the corner's own point (vtrk = vmid, the corner's
// temperature and vddring). Every table comes from benches/model.py's ring runs.
// The phase integrates at each tick of the core's time step DT: phi holds
// the phase at t_phi, and f_hz the frequency from t_phi to the next tick, so
// a reader at any time t takes phi + f_hz (t - t_phi), whatever the order in
// which the blocks wake at a tick.
module zq_vco_m import zq_params::*; #(
  parameter real DT_PS = 10.0
) (
  input  logic       tick,           // the integrator's time step (both edges)
  input  logic       run,            // 1 while the ring oscillates
  input  logic [3:0] band,
  input  real        vctrl,
  input  real        vtrk,
  input  real        temp_c,
  input  real        vddring_v,
  input  real        ring_step_pct,
  output real        f_hz,           // instantaneous ring frequency
  output real        kvco_hz_per_v,  // dF_b/dvctrl at vctrl
  output real        phi,            // ring phase, cycles, at time t_phi
  output real        t_phi           // s; the phase at time t is phi + f_hz (t - t_phi)
);
  // F_b(v): piecewise linear over P_VC
  function automatic real f_band(input integer b, input real v);
    integer i, k;
    k = 0;
    for (i = 0; i < P_NVC - 1; i++) if (v >= P_VC[i]) k = i;
    return P_F[b*P_NVC + k] + (P_F[b*P_NVC + k + 1] - P_F[b*P_NVC + k])
           * (v - P_VC[k]) / (P_VC[k + 1] - P_VC[k]);
  endfunction

  function automatic real kvco_band(input integer b, input real v);
    integer i, k;
    k = 0;
    for (i = 0; i < P_NVC - 1; i++) if (v >= P_VC[i]) k = i;
    return (P_F[b*P_NVC + k + 1] - P_F[b*P_NVC + k]) / (P_VC[k + 1] - P_VC[k]);
  endfunction

  // K_trk(vtrk), K_T(T), K_sup(vddring): relative factors, piecewise linear
  function automatic real k_trk(input real v);
    integer i, k;
    k = 0;
    for (i = 0; i < P_NVT - 1; i++) if (v >= P_VT[i]) k = i;
    return P_KVT[k] + (P_KVT[k + 1] - P_KVT[k]) * (v - P_VT[k]) / (P_VT[k + 1] - P_VT[k]);
  endfunction

  function automatic real k_temp(input real t);
    integer i, k;
    k = 0;
    for (i = 0; i < P_NTC - 1; i++) if (t >= P_TC[i]) k = i;
    return P_KTC[k] + (P_KTC[k + 1] - P_KTC[k]) * (t - P_TC[k]) / (P_TC[k + 1] - P_TC[k]);
  endfunction

  function automatic real k_sup(input real v);
    integer i, k;
    k = 0;
    for (i = 0; i < P_NSUP - 1; i++) if (v >= P_SUP[i]) k = i;
    return P_KSUP[k] + (P_KSUP[k + 1] - P_KSUP[k]) * (v - P_SUP[k]) / (P_SUP[k + 1] - P_SUP[k]);
  endfunction

  real k_rel, dt;
  integer i, k, b;
  // Kept between ticks (the same numbers as computed anew, fewer of
  // Icarus's real reads): the segment k_seg of band b_seg that held vctrl at
  // the last tick and its slope dF_b/dv, used while vctrl stays in it (P_VC
  // rises); K_T(T) and K_sup(vddring) while T and vddring stay.
  integer k_seg, b_seg;
  logic   vc_rising, kts_ok;
  real    slope, kt, ks, temp_kt, vring_ks;
  initial begin
    phi = 0.0;
    f_hz = 0.0;
    kvco_hz_per_v = 0.0;
    k_rel = 1.0;
    dt = DT_PS * 1e-12;
    t_phi = 0.0;
    k_seg = 0;
    b_seg = -1;
    kts_ok = 1'b0;
    vc_rising = 1'b1;
    for (i = 0; i < P_NVC - 1; i++) if (!(P_VC[i + 1] > P_VC[i])) vc_rising = 1'b0;
  end

  // the slow factors, when their inputs change
  always @(vtrk, temp_c, vddring_v, ring_step_pct) begin
    if (!kts_ok || temp_c != temp_kt || vddring_v != vring_ks) begin
      kt = k_temp(temp_c);
      ks = k_sup(vddring_v);
      temp_kt = temp_c;
      vring_ks = vddring_v;
      kts_ok = 1'b1;
    end
    k_rel = k_trk(vtrk) * kt * ks * (1.0 + ring_step_pct / 100.0);
  end

  real t_now;
  always @(tick) begin
    // the phase up to now, at the frequency that held since the last tick
    t_now = $realtime * 1e-12;
    if (run) phi = phi + f_hz * (t_now - t_phi);
    t_phi = t_now;
    // F_b(vctrl) and its slope on the segment that holds vctrl
    if (^band === 1'bx) begin                     // an X or Z bit
      b_seg = -1;
      b = band;
      k = 0;
      for (i = 0; i < P_NVC - 1; i++) if (vctrl >= P_VC[i]) k = i;
      kvco_hz_per_v = (P_F[b*P_NVC + k + 1] - P_F[b*P_NVC + k]) / (P_VC[k + 1] - P_VC[k]);
      f_hz = (P_F[b*P_NVC + k] + kvco_hz_per_v * (vctrl - P_VC[k])) * k_rel;
      kvco_hz_per_v = kvco_hz_per_v * k_rel;
    end else begin
      if (!(vc_rising && (k_seg == 0 || vctrl >= P_VC[k_seg])
            && (k_seg == P_NVC - 2 || !(vctrl >= P_VC[k_seg + 1])))) begin
        k = 0;
        for (i = 0; i < P_NVC - 1; i++) if (vctrl >= P_VC[i]) k = i;
        if (k != k_seg) b_seg = -1;
        k_seg = k;
      end
      if (band != b_seg) begin
        b_seg = band;
        slope = (P_F[b_seg*P_NVC + k_seg + 1] - P_F[b_seg*P_NVC + k_seg]) / (P_VC[k_seg + 1] - P_VC[k_seg]);
      end
      f_hz = (P_F[b_seg*P_NVC + k_seg] + slope * (vctrl - P_VC[k_seg])) * k_rel;
      kvco_hz_per_v = slope * k_rel;
    end
  end
endmodule
