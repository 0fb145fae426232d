`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_div_m: zq_div2 followed by zq_div789, as a counter of ring cycles.
//
//   N = R2 * R789(s1s0)     (R2, R789 measured: input edges per output edge)
//   fb rises when the ring phase since the release reaches k N, falls at k N + D N
//   (D the measured duty of zq_div789's output), both delayed by the chain's
//   measured propagation delay t_d.
// The ratios are the transistor divider's own (benches/model.py counts them
// per code), so a divider that divides by the wrong number makes the loop
// lock to the wrong frequency. An edge is placed inside the time step by the
// instantaneous frequency: t = (k N - phi) / f, and moved by a uniform random
// deviation of at most fb_jitter_ps (a fixed seed).
module zq_div_m import zq_params::*; #(
  parameter real DT_PS = 10.0
) (
  input  logic       tick,
  input  logic       rstb,           // div_rstb: 0 holds fb low and the count at zero
  input  logic [1:0] div_sel,        // s1s0: 00, 01, 10 -> R789(0..2)
  input  real        phi,            // the ring's phase at t_phi
  input  real        t_phi,
  input  real        f_hz,
  input  real        fb_jitter_ps,
  output logic       fb,
  output real        n_div           // the ratio in use
);
  real    phi0, x, x_next, nxt_rise, nxt_fall, d_ps, jit;
  integer seed;
  logic   running;

  function automatic real ratio(input logic [1:0] s);
    case (s)
      2'b00:   return P_DIV2 * P_DIV789[0];
      2'b01:   return P_DIV2 * P_DIV789[1];
      2'b10:   return P_DIV2 * P_DIV789[2];
      default: return P_DIV2 * P_DIV789[0];   // code 3 is not a ratio: zq_core_m's assertion names it
    endcase
  endfunction

  initial begin
    fb = 1'b0;
    running = 1'b0;
    seed = 7;
    n_div = ratio(2'b01);
  end

  always @(rstb) begin
    if (!rstb) begin
      running = 1'b0;
      fb <= 1'b0;
    end else begin
      running = 1'b1;
      phi0 = phi + f_hz * ($realtime * 1e-12 - t_phi);
      n_div = ratio(div_sel);
      nxt_rise = n_div;                 // first rising edge one output period after release
      nxt_fall = n_div + P_DIV_DUTY * n_div;
    end
  end

  always @(tick) begin
    if (running && rstb && f_hz > 0.0) begin
      x = phi + f_hz * ($realtime * 1e-12 - t_phi) - phi0;   // cycles since release, now
      x_next = x + f_hz * DT_PS * 1e-12;                     // at the next tick
      if (x_next >= nxt_rise) begin
        jit = fb_jitter_ps * (($random(seed) % 1001) / 1000.0);   // uniform in +-fb_jitter_ps
        d_ps = (nxt_rise - x) / f_hz * 1e12 + P_DIV_DELAY_S * 1e12 + jit;
        if (d_ps < 0.0) d_ps = 0.0;
        fb <= #(d_ps) 1'b1;
        n_div = ratio(div_sel);         // a new ratio takes effect from this edge
        nxt_fall = nxt_rise + P_DIV_DUTY * n_div;
        nxt_rise = nxt_rise + n_div;
      end
      if (x_next >= nxt_fall) begin
        d_ps = (nxt_fall - x) / f_hz * 1e12 + P_DIV_DELAY_S * 1e12;
        if (d_ps < 0.0) d_ps = 0.0;
        fb <= #(d_ps) 1'b0;
        nxt_fall = nxt_fall + n_div * 1e9;  // until the next rising edge sets it
      end
    end
  end
endmodule
