`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_core_m: real-number model of the transistor IP zq_core, for the logic.
//
// Ports, scenario knobs and observables as the shared logic/model interface
// (architecture: "IP ports and logic interface"). Every block is a model of
// one file that reads as its equations; every constant is a fitted parameter
// of zq_params (benches/model.py fits them at a corner in its own run and
// writes zq_params.svh; model/params/CORNER/ holds the committed sets).
//
// The loop in the phase domain (the textbook charge-pump PLL):
//   theta_e = theta_ref - theta_fb,   i_cp = I_cp theta_e / (2 pi)  (mean over a cycle)
//   v_ctrl  = Z_F(s) i_cp,            Z_F(s) = (1 + s R1 C1) / (s (C1 + C2)(1 + s tau_p))
//   theta_fb = 2 pi K_vco v_ctrl / (N s)
//   open loop G(s) = I_cp K_vco Z_F(s) / (N s)
// here simulated in time: the pump's pulses, the filter's state equations,
// the ring's phase integral and the dividers' counts, each in its own module.
//
// Assertions (counted in assert_fail, each firing prints a line naming it):
//   lock_frequency  once inwin has held for 32 reference cycles (the logic's
//                   lock rule), the mean ring frequency over every further 64
//                   cycles, while the loop stays closed (hold = 0, cp_en = 1,
//                   loop_open = 0), is rate x f_ref
//                   within 1000 ppm (rate 14/16/18 from div_sel); a change
//                   of div_sel starts it over (lock_m, its 64-cycle window
//                   and reference counts cleared), as the loop closing does:
//                   the logic raises hold a cycle after a div_sel write, so
//                   a window closing in between would compare the old
//                   rate's ring with the new rate
//   band_range      band is a number 0..15 (no X or Z) while bias is on
//   code_range      div_sel is 00, 01 or 10 and every trim and gain code is a
//                   number while bias is on
//   vctrl_window    vctrl stays within the control window from then on
//   band_choice     when lock is reached after the loop closed, the band in
//                   use is the nearest of all bands to rate x f_ref at vmid
//                   (F_b(vmid) times the slow factors of that moment: tracking
//                   is still held, so vtrk is where band search saw it), within
//                   1/32 of the target: band search's rule compares two counts
//                   over 64 reference cycles, each to one count, so it may
//                   take the farther of two bands that lie within two counts
//                   (2/64 of the target) of an equal distance
module zq_core_m import zq_params::*; #(
  parameter real DT_PS = 50.0          // the integrators' time step: 0.28 ring cycles at 5.5 GHz (fb edges are placed inside it)
) (
  input  logic       refclk,
  input  logic       bias_en,
  input  logic       kick,
  input  logic [3:0] band,
  input  logic [1:0] div_sel,
  input  logic       hold,
  input  logic       hold_trk,
  input  logic       cp_en,
  input  logic       div_rstb,
  input  logic       cancel_en,
  input  logic [5:0] vga_gain,
  input  logic [5:0] dt_i,
  input  logic [4:0] sk_i,
  input  logic [5:0] dt_q,
  input  logic [4:0] sk_q,
  input  logic       det_sel,
  input  logic       det_swap,
  input  logic       cmp_clk,
  input  logic       cmp_swap,
  output logic       fb,
  output logic       inwin,
  output logic       trk_hi,
  output logic       trk_lo,
  output logic       cmp_quad,
  output logic       cmp_duty
);
  // ---------------------------------------------------------------- knobs
  real    temp_c = P_TEMP;            // die temperature, C
  real    vddring_v = P_VDDRING;      // the ring's rail, V
  real    cmp_quad_offset_v = 0.0;    // comparator offsets (input-referred, V)
  real    cmp_duty_offset_v = 0.0;
  integer cmp_quad_stuck = -1;        // -1 free, 0 or 1 stuck there
  integer cmp_duty_stuck = -1;
  real    fb_jitter_ps = 0.0;         // peak deviation of fb's edges
  real    ring_step_pct = 0.0;        // an added step of the ring's frequency
  integer loop_open = 0;              // 1: the pump's charge is ignored
  // further knobs of this model (not in the shared list)
  real    duty_i0_pct = 1.5;          // untrimmed I duty error, %
  real    duty_q0_pct = -1.0;         // untrimmed Q duty error, %
  real    skew0_ps = 3.0;             // untrimmed mean I/Q skew, ps
  real    det_quad_offset_v = 0.0;    // detector offsets, V
  real    det_duty_offset_v = 0.0;

  // ---------------------------------------------------------------- observables
  real    f_ring_hz, vctrl_v, vtrk_v, phase_err_ps;
  integer assert_fail = 0;
  real    kvco_hz_per_v, n_div, vctrl_f_v, vc1_v, i_cp_a, q_cycle_c;
  real    vcan_v, t_corr_s, path_gain;
  real    duty_i_pct, duty_q_pct, skew_s, err_rise_s, err_fall_s;
  real    lock_ppm = 0.0;             // the last lock_frequency check's error
  logic   lock_m = 1'b0;              // inwin has held 32 reference cycles
  real    t_lock_m = -1.0;            // when lock_m last rose, s

  // ---------------------------------------------------------------- blocks
  logic tick = 1'b0;
  always #(DT_PS) tick = ~tick;

  // the ring runs once bias is on and it is kicked, or 5 ns after bias on
  // (it must start by itself within 5 ns: the osc bench's start-up limit)
  logic ring_run = 1'b0;
  always @(posedge bias_en) begin
    #(5000.0);
    if (bias_en) ring_run = 1'b1;
  end
  always @(posedge kick) if (bias_en) ring_run = 1'b1;
  always @(negedge bias_en) ring_run = 1'b0;

  real phi, t_phi;
  logic up, dn, pair;
  real e_s, x_quad, x_duty;

  zq_vco_m #(.DT_PS(DT_PS)) u_vco (
    .tick(tick), .run(ring_run), .band(band), .vctrl(vctrl_v), .vtrk(vtrk_v),
    .temp_c(temp_c), .vddring_v(vddring_v), .ring_step_pct(ring_step_pct),
    .f_hz(f_ring_hz), .kvco_hz_per_v(kvco_hz_per_v), .phi(phi), .t_phi(t_phi));

  zq_div_m #(.DT_PS(DT_PS)) u_div (
    .tick(tick), .rstb(div_rstb), .div_sel(div_sel), .phi(phi), .t_phi(t_phi), .f_hz(f_ring_hz),
    .fb_jitter_ps(fb_jitter_ps), .fb(fb), .n_div(n_div));

  zq_pfdcp_m u_pfdcp (
    .refclk(refclk), .fb(fb), .cp_en(cp_en), .loop_open(loop_open != 0), .vctrl(vctrl_v),
    .up(up), .dn(dn), .i_cp(i_cp_a), .e_s(e_s), .q_cycle(q_cycle_c), .pair(pair));

  zq_lpf_m u_lpf (
    .tick(tick), .hold(hold), .i_cp(i_cp_a), .vctrl(vctrl_v), .vc1(vc1_v), .vctrl_f(vctrl_f_v));

  zq_trk_m #(.DT_PS(DT_PS)) u_trk (
    .tick(tick), .hold_trk(hold_trk), .vctrl(vctrl_v), .vtrk(vtrk_v), .hi(trk_hi), .lo(trk_lo));

  zq_lockwin_m u_lockwin (.pair(pair), .e_s(e_s), .inwin(inwin));

  zq_cancel_m #(.DT_PS(DT_PS)) u_cancel (
    .tick(tick), .cancel_en(cancel_en), .vga_gain(vga_gain), .f_hz(f_ring_hz),
    .vcan_v(vcan_v), .t_corr_s(t_corr_s), .path_gain(path_gain));

  zq_iqbuf_m u_iq (
    .dt_i(dt_i), .sk_i(sk_i), .dt_q(dt_q), .sk_q(sk_q), .f_hz(f_ring_hz),
    .duty_i0_pct(duty_i0_pct), .duty_q0_pct(duty_q0_pct), .skew0_ps(skew0_ps),
    .duty_i_pct(duty_i_pct), .duty_q_pct(duty_q_pct), .skew_s(skew_s),
    .err_rise_s(err_rise_s), .err_fall_s(err_fall_s));

  zq_det_m u_det (
    .det_sel(det_sel), .det_swap(det_swap), .skew_s(skew_s), .duty_i_pct(duty_i_pct),
    .duty_q_pct(duty_q_pct), .quad_offset_v(det_quad_offset_v),
    .duty_offset_v(det_duty_offset_v), .x_quad(x_quad), .x_duty(x_duty));

  zq_sacomp_m u_cmp_quad (.clk(cmp_clk), .swap(cmp_swap), .x(x_quad), .v_os(cmp_quad_offset_v),
                          .stuck(cmp_quad_stuck), .q(cmp_quad));
  zq_sacomp_m u_cmp_duty (.clk(cmp_clk), .swap(cmp_swap), .x(x_duty), .v_os(cmp_duty_offset_v),
                          .stuck(cmp_duty_stuck), .q(cmp_duty));

  always @(pair) phase_err_ps = e_s * 1e12;

  // ---------------------------------------------------------------- assertions
  function automatic real rate_of(input logic [1:0] s);
    case (s)
      2'b00: return 14.0;
      2'b01: return 16.0;
      2'b10: return 18.0;
      default: return 0.0;
    endcase
  endfunction

  function automatic real phi_now();
    return phi + f_ring_hz * ($realtime * 1e-12 - t_phi);
  endfunction

  // each firing counts; each assertion prints its first three firings
  integer n_fired [0:4] = '{0, 0, 0, 0, 0};
  task automatic fail(input string name, input string what);
    integer k;
    k = (name == "lock_frequency") ? 0 : (name == "band_range") ? 1 :
        (name == "code_range") ? 2 : (name == "vctrl_window") ? 3 : 4;
    assert_fail = assert_fail + 1;
    n_fired[k] = n_fired[k] + 1;
    if (n_fired[k] <= 3)
      $display("ASSERT FAIL zq_core_m.%s at %0.3f us: %s", name, $realtime * 1e-6, what);
    if (n_fired[k] == 3)
      $display("# zq_core_m.%s: further firings are counted in assert_fail only", name);
  endtask

  // band_choice: the band's distance from the target at vmid against the
  // nearest band's (the ring model's own tuning table and slow factors)
  real t_ref_last = -1.0, t_ref_per = 0.0;
  always @(posedge refclk) begin
    if (t_ref_last >= 0.0) t_ref_per = $realtime * 1e-12 - t_ref_last;
    t_ref_last = $realtime * 1e-12;
  end
  task automatic check_band();
    integer b, b_best;
    real tgt, d, d_best, d_cur;
    if (t_ref_per <= 0.0 || rate_of(div_sel) == 0.0) return;
    tgt = rate_of(div_sel) / t_ref_per;
    d_best = 1.0e30;
    b_best = 0;
    for (b = 0; b < 16; b++) begin
      d = u_vco.f_band(b, P_VMID) * u_vco.k_rel - tgt;
      if (d < 0.0) d = -d;
      if (d < d_best) begin
        d_best = d;
        b_best = b;
      end
    end
    d_cur = u_vco.f_band(band, P_VMID) * u_vco.k_rel - tgt;
    if (d_cur < 0.0) d_cur = -d_cur;
    if (d_cur > d_best + tgt / 32.0)
      fail("band_choice", $sformatf("band %0d at lock is %0.2f %% from rate x f_ref at vmid, band %0d %0.2f %%",
           band, 100.0 * d_cur / tgt, b_best, 100.0 * d_best / tgt));
  endtask

  integer run_len = 0, n_ref = 0, n_ref0 = 0;
  real    t0_chk, phi0_chk, f_avg, f_ref;
  logic   win_fired = 1'b0, code_fired = 1'b0, band_fired = 1'b0;

  always @(posedge refclk) n_ref = n_ref + 1;

  // the logic's lock rule: inwin at 32 reference falling edges in a row
  // (lock_m). From then on, while the loop stays closed (hold = 0, cp_en = 1,
  // loop_open = 0),
  // every 64 reference cycles the mean ring frequency is checked against
  // rate x f_ref (inwin may drop meanwhile: the tracking loop's settling
  // leaves a static phase error, and the logic keeps lock through it).
  logic   closed_lock = 1'b0;           // lock_m reached since the loop last closed
  integer n_chk = 0;
  logic [1:0] div_sel_chk = 2'b01;      // the div_sel the check's state belongs to
  always @(negedge refclk) begin
    if (div_sel !== div_sel_chk || !(cp_en === 1'b1 && hold === 1'b0 && loop_open == 0)) begin
      div_sel_chk = div_sel;
      n_chk = 0;
      n_ref0 = n_ref;
      run_len = 0;
      lock_m = 1'b0;
      closed_lock = 1'b0;
      win_fired = 1'b0;
    end else begin
      if (inwin === 1'b1) run_len = run_len + 1;
      else begin
        run_len = 0;
        lock_m = 1'b0;
      end
      if (run_len == 32) begin
        lock_m = 1'b1;
        t_lock_m = $realtime * 1e-12;
        if (!closed_lock) begin
          closed_lock = 1'b1;
          check_band();
          t0_chk = $realtime * 1e-12;
          phi0_chk = phi_now();
          n_ref0 = n_ref;
          n_chk = 0;
        end
      end
      if (closed_lock) begin
        n_chk = n_chk + 1;
        if (n_chk == 64) begin
          f_avg = (phi_now() - phi0_chk) / ($realtime * 1e-12 - t0_chk);
          f_ref = (n_ref - n_ref0) / ($realtime * 1e-12 - t0_chk);
          lock_ppm = (f_avg / (rate_of(div_sel) * f_ref) - 1.0) * 1e6;
          if (rate_of(div_sel) == 0.0 || lock_ppm > 1000.0 || lock_ppm < -1000.0)
            fail("lock_frequency", $sformatf("ring %0.4f GHz, rate x f_ref = %0.4f GHz (%0.0f ppm)",
                 f_avg * 1e-9, rate_of(div_sel) * f_ref * 1e-9, lock_ppm));
          t0_chk = $realtime * 1e-12;
          phi0_chk = phi_now();
          n_ref0 = n_ref;
          n_chk = 0;
        end
        if (!win_fired && (vctrl_v < P_VWIN_LO || vctrl_v > P_VWIN_HI)) begin
          win_fired = 1'b1;
          fail("vctrl_window", $sformatf("vctrl %0.4f V outside %0.3f .. %0.3f V in lock",
               vctrl_v, P_VWIN_LO, P_VWIN_HI));
        end
      end
    end
  end

  always @(posedge refclk) if (bias_en === 1'b1) begin
    if ($isunknown(band)) begin
      if (!band_fired) fail("band_range", $sformatf("band = %b", band));
      band_fired = 1'b1;
    end else band_fired = 1'b0;
    if ($isunknown({div_sel, vga_gain, dt_i, sk_i, dt_q, sk_q}) || div_sel == 2'b11) begin
      if (!code_fired) fail("code_range", $sformatf("div_sel %b vga_gain %b dt_i %b sk_i %b dt_q %b sk_q %b",
                                                    div_sel, vga_gain, dt_i, sk_i, dt_q, sk_q));
      code_fired = 1'b1;
    end else code_fired = 1'b0;
  end
endmodule
