`timescale 1ps/1fs
`include "zq_params.svh"
// zq_model_tb: the logic (rtl/zq_logic.sv) with the real-number core model
// (model/zq_core_m.sv) from reset, for benches/model.py.
//
// Parameter DT_PS: the model's time step (zq_core_m's, 50 ps by default);
// benches/model.py compiles the cancel scenario at 200 ps (the logic bench's
// step) so that its 100 us after lock cost about a quarter of the CPU.
//
// Plusargs (all optional):
//   +scenario=lock|ramp|step|cancel
//                              lock: from reset until lock, then +hold_us more
//                              ramp: from reset; after lock and +ramp_start_us
//                                    temp_c and vddring_v go linearly from
//                                    (+temp0, +vring0) to (+temp1, +vring1) over
//                                    +ramp_us, then +hold_us more
//                              step: no logic; the core started locked in
//                                    +band with vctrl at +vctrl, the reference
//                                    stepped by +step_ps after +settle_us
//                              cancel: from reset (CANC_WAIT read back through
//                                    the register port, or +canc_wait=N written
//                                    right after reset) until the I/Q correction
//                                    begins after cancel_en has risen (review T5):
//                                    canc_wait_code, cancel_on_us (from reset
//                                    release), cancel_band_us (from the last band
//                                    change), cancel_search_us (from band search's
//                                    end: CANC_WAIT x 256 ref cycles; the last
//                                    step may keep the band it tried, so the
//                                    last change can be a step earlier),
//                                    cancel_lock_us (from lock),
//                                    trk_release_pe_ps (fb's largest phase
//                                    error from hold_trk's release to cancel_en),
//                                    trk_release_inwin_drops (inwin's falls then),
//                                    cal_after_cancel_us, cancel_rises
//   +rate=14|16|18             the rate straps (div_sel's reset value)
//   +ring_step_pct=X           a static offset of the ring's frequency from t = 0
//                              (benches/model.py places the target with it)
//   +t_max_us=X                the run's end at the latest
// Printed lines ("name = value") are read by benches/model.py; every model
// assertion prints its own line and is counted in assert_fail.
module zq_model_tb import zq_params::*; #(
  parameter real DT_PS = 50.0          // the model's time step
);
  localparam real TREF_PS = 4000.0;

  // ------------------------------------------------------------ stimulus
  logic refclk = 1'b0, rst_n;           // rst_n goes X -> 0 at time 0: an edge the asynchronous resets see
  logic [1:0] rate = 2'b01;
  logic reg_en = 1'b0, reg_we = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0, reg_rdata;
  logic lock, ready;

  // core-side nets: from the logic, or (scenario step) from this bench
  logic       bias_en, kick, hold, hold_trk, cp_en, div_rstb, cancel_en;
  logic [3:0] band;
  logic [1:0] div_sel;
  logic [5:0] vga_gain, dt_i, dt_q;
  logic [4:0] sk_i, sk_q;
  logic       det_sel, det_swap, cmp_clk, cmp_swap;
  logic       fb, inwin, trk_hi, trk_lo, cmp_quad, cmp_duty;

  logic       l_bias_en, l_kick, l_hold, l_hold_trk, l_cp_en, l_div_rstb, l_cancel_en;
  logic [3:0] l_band;
  logic [1:0] l_div_sel;
  logic [5:0] l_vga_gain, l_dt_i, l_dt_q;
  logic [4:0] l_sk_i, l_sk_q;
  logic       l_det_sel, l_det_swap, l_cmp_clk, l_cmp_swap;

  logic       use_logic = 1'b1;
  logic       s_bias_en = 1'b0, s_kick = 1'b0, s_hold = 1'b1, s_hold_trk = 1'b1;
  logic       s_cp_en = 1'b0, s_div_rstb = 1'b0;
  logic [3:0] s_band = 4'd8;
  logic [1:0] s_div_sel = 2'b01;

  assign bias_en   = use_logic ? l_bias_en   : s_bias_en;
  assign kick      = use_logic ? l_kick      : s_kick;
  assign hold      = use_logic ? l_hold      : s_hold;
  assign hold_trk  = use_logic ? l_hold_trk  : s_hold_trk;
  assign cp_en     = use_logic ? l_cp_en     : s_cp_en;
  assign div_rstb  = use_logic ? l_div_rstb  : s_div_rstb;
  assign cancel_en = use_logic ? l_cancel_en : 1'b0;
  assign band      = use_logic ? l_band      : s_band;
  assign div_sel   = use_logic ? l_div_sel   : s_div_sel;
  assign vga_gain  = use_logic ? l_vga_gain  : 6'd32;
  assign dt_i      = use_logic ? l_dt_i      : 6'd32;
  assign dt_q      = use_logic ? l_dt_q      : 6'd32;
  assign sk_i      = use_logic ? l_sk_i      : 5'd16;
  assign sk_q      = use_logic ? l_sk_q      : 5'd16;
  assign det_sel   = use_logic ? l_det_sel   : 1'b0;
  assign det_swap  = use_logic ? l_det_swap  : 1'b0;
  assign cmp_clk   = use_logic ? l_cmp_clk   : 1'b0;
  assign cmp_swap  = use_logic ? l_cmp_swap  : 1'b0;

  zq_logic u_logic (
    .refclk(refclk), .rst_n(rst_n), .rate(rate), .reg_en(reg_en), .reg_we(reg_we),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .lock(lock), .ready(ready),
    .bias_en(l_bias_en), .kick(l_kick), .band(l_band), .div_sel(l_div_sel), .hold(l_hold),
    .hold_trk(l_hold_trk), .cp_en(l_cp_en), .div_rstb(l_div_rstb), .cancel_en(l_cancel_en),
    .vga_gain(l_vga_gain), .dt_i(l_dt_i), .sk_i(l_sk_i), .dt_q(l_dt_q), .sk_q(l_sk_q),
    .det_sel(l_det_sel), .det_swap(l_det_swap), .cmp_clk(l_cmp_clk), .cmp_swap(l_cmp_swap),
    .fb(fb), .inwin(inwin), .trk_hi(trk_hi), .trk_lo(trk_lo), .cmp_quad(cmp_quad),
    .cmp_duty(cmp_duty));

  zq_core_m #(.DT_PS(DT_PS)) dut_m (
    .refclk(refclk), .bias_en(bias_en), .kick(kick), .band(band), .div_sel(div_sel),
    .hold(hold), .hold_trk(hold_trk), .cp_en(cp_en), .div_rstb(div_rstb),
    .cancel_en(cancel_en), .vga_gain(vga_gain), .dt_i(dt_i), .sk_i(sk_i), .dt_q(dt_q),
    .sk_q(sk_q), .det_sel(det_sel), .det_swap(det_swap), .cmp_clk(cmp_clk),
    .cmp_swap(cmp_swap), .fb(fb), .inwin(inwin), .trk_hi(trk_hi), .trk_lo(trk_lo),
    .cmp_quad(cmp_quad), .cmp_duty(cmp_duty));

  // ------------------------------------------------------------ reference
  // edges at t0 + k T (+ the phase step from edge k_step on)
  real    t_ref0 = 0.0, step_ps = 0.0;
  integer k_ref = 0, k_step = -1;
  logic   ref_run = 1'b0;               // set by the scenario
  real    t_next;
  initial begin : refgen
    forever begin
      wait (ref_run);
      t_next = t_ref0 + k_ref * TREF_PS + ((k_step >= 0 && k_ref >= k_step) ? step_ps : 0.0);
      if (t_next > $realtime) #(t_next - $realtime);
      refclk = 1'b1;
      #(TREF_PS / 2);
      refclk = 1'b0;
      k_ref = k_ref + 1;
    end
  end

  // ------------------------------------------------------------ records
  real    t_rst = 0.0, t_lock = -1.0, vctrl_lock = 0.0;
  integer n_lock_rise = 0, n_lock_fall = 0, n_band_change = 0;
  logic   lock_seen = 1'b0;
  real    vtrk_min = 10.0, vtrk_max = -10.0;
  logic   watch_ramp = 1'b0;
  integer lock_drops_ramp = 0;
  logic [3:0] band_prev;

  always @(posedge lock) begin
    n_lock_rise = n_lock_rise + 1;
    if (!lock_seen) begin
      lock_seen = 1'b1;
      t_lock = $realtime;
      vctrl_lock = dut_m.vctrl_v;
      $display("lock_at_us = %0.6f", (t_lock - t_rst) * 1e-6);
      $display("vctrl_lock_v = %0.5f", vctrl_lock);
      $display("band_lock = %0d", band);
    end else
      $display("# relock at %0.3f us, band %0d, vctrl %0.4f V", $realtime * 1e-6, band, dut_m.vctrl_v);
  end
  always @(negedge lock) if (lock_seen) begin
    n_lock_fall = n_lock_fall + 1;
    if (watch_ramp) lock_drops_ramp = lock_drops_ramp + 1;
    $display("# lock lost at %0.3f us (temp %0.1f C, vddring %0.4f V, vctrl %0.4f, vtrk %0.4f, hi %b lo %b)",
             $realtime * 1e-6, dut_m.temp_c, dut_m.vddring_v, dut_m.vctrl_v, dut_m.vtrk_v, trk_hi, trk_lo);
  end
  always @(band) if (lock_seen) n_band_change = n_band_change + 1;
  // cancel scenario: the last band change, cancel_en's rises, the I/Q
  // correction's start (sequencer state CAL = 9)
  real    t_band = 0.0, t_cancel = -1.0, t_band_at_cancel = 0.0, t_cal = -1.0;
  real    t_bsd = -1.0, t_bsd_at_cancel = -1.0;   // band search's end (the edge after its done)
  integer n_cancel_rise = 0;
  always @(band) t_band = $realtime;
  always @(posedge cancel_en) if (rst_n === 1'b1) begin
    n_cancel_rise = n_cancel_rise + 1;
    if (t_cancel < 0.0) begin
      t_cancel = $realtime;
      t_band_at_cancel = t_band;
      t_bsd_at_cancel = t_bsd;
    end
  end
  // the release of hold_trk after lock (second review of the plan, its
  // smaller points: a frequency step that may drop inwin): fb's largest
  // phase error from the release to cancel_en's rise, and inwin's drops
  logic   trk_rel = 1'b0;
  real    pe_trk_max = 0.0;
  integer n_inwin_drop_trk = 0;
  always @(negedge hold_trk) if (lock_seen) trk_rel = 1'b1;
  always @(dut_m.pair) if (trk_rel && t_cancel < 0.0) begin
    if (dut_m.e_s > pe_trk_max) pe_trk_max = dut_m.e_s;
    if (-dut_m.e_s > pe_trk_max) pe_trk_max = -dut_m.e_s;
  end
  always @(negedge inwin) if (trk_rel && t_cancel < 0.0) n_inwin_drop_trk = n_inwin_drop_trk + 1;
  always @(posedge refclk) begin
    if (t_cal < 0.0 && u_logic.seq_state == 4'd9) t_cal = $realtime;
    if (u_logic.u_bs.done) t_bsd = $realtime;
  end
  always @(posedge refclk) if (watch_ramp) begin
    if (dut_m.vtrk_v < vtrk_min) vtrk_min = dut_m.vtrk_v;
    if (dut_m.vtrk_v > vtrk_max) vtrk_max = dut_m.vtrk_v;
  end

  // +trace_ns=X: a line every X ns for plots (tr t_us vctrl vtrk band lock inwin f_ghz)
  real trace_ns;
  initial if ($value$plusargs("trace_ns=%f", trace_ns))
    forever begin
      #(trace_ns * 1000.0);
      $display("tr %0.4f %0.5f %0.5f %0d %b %b %0.5f", $realtime * 1e-6, dut_m.vctrl_v,
               dut_m.vtrk_v, band, lock, inwin, dut_m.f_ring_hz * 1e-9);
    end

  // step scenario: phase error at every completed PFD cycle after the step
  logic rec_pe = 1'b0;
  real  t_step = 0.0;
  always @(dut_m.pair) if (rec_pe)
    $display("pe %0.6f %0.6f", ($realtime - t_step) * 1e-6, dut_m.e_s * 1e12);

  // ------------------------------------------------------------ scenarios
  string  scenario;
  integer r;
  real    x, t_max_us, hold_us, ramp_us, ramp_start_us, temp0, temp1, vring0, vring1;
  real    vctrl0, settle_us, t_us, f_target, ring_step;
  integer nstep, k, cw;

  task automatic finish_run();
    $display("assert_fail = %0d", dut_m.assert_fail);
    $display("lock_final = %0d", lock);
    $display("ready_final = %0d", ready);
    $display("lock_rises = %0d", n_lock_rise);
    $display("lock_falls = %0d", n_lock_fall);
    $display("band_final = %0d", band);
    $display("vctrl_final_v = %0.5f", dut_m.vctrl_v);
    $display("vtrk_final_v = %0.5f", dut_m.vtrk_v);
    $display("t_end_us = %0.4f", $realtime * 1e-6);
    $finish;
  endtask

  initial begin
    rst_n = 1'b0;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "lock";
    if ($value$plusargs("rate=%d", r)) rate = (r == 14) ? 2'b00 : (r == 18) ? 2'b10 : 2'b01;
    else r = 16;
    if ($value$plusargs("ring_step_pct=%f", x)) dut_m.ring_step_pct = x;
    if (!$value$plusargs("t_max_us=%f", t_max_us)) t_max_us = 6.0;
    if (!$value$plusargs("hold_us=%f", hold_us)) hold_us = 0.5;
    if ($value$plusargs("temp0=%f", temp0)) dut_m.temp_c = temp0;
    else temp0 = dut_m.temp_c;
    if (!$value$plusargs("temp1=%f", temp1)) temp1 = temp0;
    if ($value$plusargs("vring0=%f", vring0)) dut_m.vddring_v = vring0;
    else vring0 = dut_m.vddring_v;
    if (!$value$plusargs("vring1=%f", vring1)) vring1 = vring0;
    if (!$value$plusargs("ramp_us=%f", ramp_us)) ramp_us = 50.0;
    if (!$value$plusargs("ramp_start_us=%f", ramp_start_us)) ramp_start_us = 1.0;

    fork
      begin #(t_max_us * 1e6); $display("# t_max reached"); finish_run(); end
    join_none

    if (scenario == "step") begin
      // the core started locked: band fixed, hold released, loop closed,
      // tracking held; vctrl preset to +vctrl and the ring's frequency there
      // set to rate x f_ref (ring_step_pct), fb's edges aligned to ref's
      use_logic = 1'b0;
      if ($value$plusargs("band=%d", k)) s_band = k;
      s_div_sel = rate;
      if (!$value$plusargs("vctrl=%f", vctrl0)) vctrl0 = P_VMID;
      if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 10.0;
      if (!$value$plusargs("settle_us=%f", settle_us)) settle_us = 0.5;
      if (!$value$plusargs("t_us=%f", t_us)) t_us = 1.0;
      s_bias_en = 1'b1;
      s_kick = 1'b1;
      s_hold = 1'b0;
      s_hold_trk = 1'b1;
      dut_m.u_lpf.preset(vctrl0);
      #(510.0);                                   // a few of the model's time steps
      dut_m.u_lpf.preset(vctrl0);
      #(110.0);
      f_target = r * 1e12 / TREF_PS;
      ring_step = (f_target / dut_m.f_ring_hz - 1.0) * 100.0;
      dut_m.ring_step_pct = dut_m.ring_step_pct + ring_step;
      $display("step_ring_step_pct = %0.5f", dut_m.ring_step_pct);
      $display("step_kvco_hz_per_v = %0.6e", dut_m.kvco_hz_per_v);
      s_div_rstb = 1'b1;
      s_cp_en = 1'b1;
      @(posedge fb);
      t_ref0 = $realtime;
      k_ref = 0;
      ref_run = 1'b1;
      #(settle_us * 1e6);
      k_step = k_ref + 1;
      t_step = t_ref0 + k_step * TREF_PS;
      rec_pe = 1'b1;
      #(t_us * 1e6 + (t_step - $realtime));
      rec_pe = 1'b0;
      finish_run();
    end

    // lock and ramp: the logic from reset, the reference running from t = 0
    ref_run = 1'b1;
    t_rst = 100000.0;
    #(t_rst);
    rst_n = 1'b1;
    if (scenario == "cancel") begin
      repeat (4) @(negedge refclk);                // the register block leaves reset
      if ($value$plusargs("canc_wait=%d", cw)) begin
        reg_en = 1'b1; reg_we = 1'b1; reg_addr = 5'h08; reg_wdata = cw;
        @(negedge refclk);
        reg_we = 1'b0;
      end
      reg_en = 1'b1; reg_addr = 5'h08;
      @(negedge refclk);
      reg_en = 1'b0;
      $display("canc_wait_code = %0d", reg_rdata);
      wait (t_cal >= 0.0);
      #(TREF_PS);
      $display("cancel_on_us = %0.4f", (t_cancel - t_rst) * 1e-6);
      $display("cancel_band_us = %0.4f", (t_cancel - t_band_at_cancel) * 1e-6);
      $display("cancel_search_us = %0.4f", (t_cancel - t_bsd_at_cancel) * 1e-6);
      $display("cancel_lock_us = %0.4f", (t_cancel - t_lock) * 1e-6);
      $display("cal_after_cancel_us = %0.4f", (t_cal - t_cancel) * 1e-6);
      $display("cancel_rises = %0d", n_cancel_rise);
      $display("trk_release_pe_ps = %0.3f", pe_trk_max * 1e12);
      $display("trk_release_inwin_drops = %0d", n_inwin_drop_trk);
      finish_run();
    end
    wait (lock_seen);
    if (scenario == "lock") begin
      #(hold_us * 1e6);
      finish_run();
    end
    // ramp
    #(ramp_start_us * 1e6);
    watch_ramp = 1'b1;
    nstep = $rtoi(ramp_us * 100.0);              // a point every 10 ns
    for (k = 1; k <= nstep; k = k + 1) begin
      #(10000.0);
      dut_m.temp_c = temp0 + (temp1 - temp0) * k / nstep;
      dut_m.vddring_v = vring0 + (vring1 - vring0) * k / nstep;
    end
    #(hold_us * 1e6);
    watch_ramp = 1'b0;
    $display("ramp_lock_drops = %0d", lock_drops_ramp);
    $display("ramp_vtrk_min_v = %0.5f", vtrk_min);
    $display("ramp_vtrk_max_v = %0.5f", vtrk_max);
    finish_run();
  end
endmodule
