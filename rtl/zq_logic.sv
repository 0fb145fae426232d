`timescale 1ps/1fs
// zq_logic: the logic of zapquadclock, clocked by ref (refclk; `ref` is a
// SystemVerilog keyword) with fb as a second clock (architecture, "IP ports
// and logic interface"; the ports are the shared interface, in its order).
//   zq_rstsync    rst_n: asynchronous assert, release synchronised to ref and to fb
//   zq_regs       register block (map in its header)
//   zq_seq        sequencer and restarts (states and lengths in its header)
//   zq_fbcount    fb's Gray counter, read into the ref domain
//   zq_bandsearch band search: successive approximation, nearer bracketing band
//   zq_lockdet    lock (inwin on ref's falling edge, 32 in a row), loss of lock
//   zq_iqcal      I/Q correction: dt_i, dt_q, sk_q, straight and swapped
//   zq_watchdog   fb-clocked watchdog on ref
// Asynchronous inputs (fb's count, inwin, trk_hi, trk_lo, cmp_*) pass through
// synchronisers; the register port is synchronous to ref.  The watchdog's
// lost_fb clears lock and ready, switches the pump off and asserts hold and
// hold_trk through gates, at once, while ref is stopped.
module zq_logic (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic [1:0] rate,
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       ready,
  // to the core
  output logic       bias_en,
  output logic       kick,
  output logic [3:0] band,
  output logic [1:0] div_sel,
  output logic       hold,
  output logic       hold_trk,
  output logic       cp_en,
  output logic       div_rstb,
  output logic       cancel_en,
  output logic [5:0] vga_gain,
  output logic [5:0] dt_i,
  output logic [4:0] sk_i,
  output logic [5:0] dt_q,
  output logic [4:0] sk_q,
  output logic       det_sel,
  output logic       det_swap,
  output logic       cmp_clk,
  output logic       cmp_swap,
  // from the core
  input  logic       fb,
  input  logic       inwin,
  input  logic       trk_hi,
  input  logic       trk_lo,
  input  logic       cmp_quad,
  input  logic       cmp_duty
);
  logic rst_ref_n, rst_fb_n;
  zq_rstsync u_rst_ref (.clk(refclk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  zq_rstsync u_rst_fb  (.clk(fb),     .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  // trk_hi, trk_lo: two-flop synchronisers
  logic th1, th2, tl1, tl2;
  always_ff @(posedge refclk or negedge rst_ref_n)
    if (!rst_ref_n) {th2, th1, tl2, tl1} <= '0;
    else            {th2, th1, tl2, tl1} <= {th1, trk_hi, tl1, trk_lo};

  logic [11:0] fb_bin;
  zq_fbcount #(.W(12)) u_fbcount (
    .fb(fb), .rst_fb_n(rst_fb_n), .refclk(refclk), .rst_ref_n(rst_ref_n), .fb_bin(fb_bin));

  logic lost_fb, lost_r;
  zq_watchdog u_wd (
    .refclk(refclk), .rst_ref_n(rst_ref_n), .fb(fb), .rst_fb_n(rst_fb_n),
    .lost_fb(lost_fb), .lost_r(lost_r));

  // registers
  logic       start, cancel_off, manual_band, trim_ovr, reg_restart;
  logic [3:0] band_man;
  logic [7:0] canc_wait;
  logic [5:0] ovr_dt_i, ovr_dt_q;
  logic [4:0] ovr_sk_i, ovr_sk_q;
  logic       band_done, cal_done, osc_fail_set, ref_lost_set, lol_set, acq_fail_set;
  logic [2:0] acq_n;
  logic [3:0] seq_state;
  logic       lock_q, ready_q;
  logic       iq_fail;

  zq_regs u_regs (
    .refclk(refclk), .rst_n(rst_ref_n), .rate(rate),
    .reg_en(reg_en), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .start(start), .cancel_off(cancel_off), .div_sel(div_sel), .manual_band(manual_band),
    .trim_ovr(trim_ovr), .band_man(band_man), .canc_wait(canc_wait),
    .ovr_dt_i(ovr_dt_i), .ovr_sk_i(ovr_sk_i), .ovr_dt_q(ovr_dt_q), .ovr_sk_q(ovr_sk_q),
    .restart(reg_restart), .band(band), .vga_gain(vga_gain),
    .locked(lock), .band_done(band_done), .cal_done(cal_done), .cal_fail(iq_fail),
    .ready(ready), .lol_set(lol_set), .osc_fail_set(osc_fail_set), .ref_lost_set(ref_lost_set),
    .acq_fail_set(acq_fail_set), .acq_tries(acq_n),
    .dt_i(dt_i), .sk_i(sk_i), .dt_q(dt_q), .sk_q(sk_q), .seq_state(seq_state));

  // sequencer
  logic hold_q, hold_trk_q, cp_en_q, ld_arm, bs_start, bs_abort, bs_done, bs_busy;
  logic iq_start, iq_abort, iq_done, iq_busy, lol, use_man;
  logic [3:0] man_q, bs_band;
  zq_seq u_seq (
    .refclk(refclk), .rst_n(rst_ref_n),
    .start(start), .cancel_off(cancel_off), .manual_band(manual_band), .trim_ovr(trim_ovr),
    .canc_wait(canc_wait), .band_man(band_man), .reg_restart(reg_restart),
    .fb_bin(fb_bin), .trk_hi(th2), .trk_lo(tl2), .lost_r(lost_r),
    .lock(lock_q), .lol(lol), .bs_done(bs_done), .iq_done(iq_done),
    .bias_en(bias_en), .kick(kick), .hold(hold_q), .hold_trk(hold_trk_q), .cp_en(cp_en_q),
    .div_rstb(div_rstb), .cancel_en(cancel_en), .ready(ready_q),
    .ld_arm(ld_arm), .bs_start(bs_start), .bs_abort(bs_abort),
    .iq_start(iq_start), .iq_abort(iq_abort), .use_man(use_man), .man_q(man_q),
    .band_done(band_done), .cal_done(cal_done), .osc_fail_set(osc_fail_set),
    .ref_lost_set(ref_lost_set), .lol_set(lol_set), .acq_fail_set(acq_fail_set),
    .acq_n(acq_n), .state(seq_state));

  zq_bandsearch u_bs (
    .refclk(refclk), .rst_n(rst_ref_n), .start(bs_start), .abort(bs_abort),
    .fb_bin(fb_bin), .band(bs_band), .busy(bs_busy), .done(bs_done));

  assign band = use_man ? man_q : bs_band;

  zq_lockdet u_ld (
    .refclk(refclk), .rst_n(rst_ref_n), .inwin(inwin), .arm(ld_arm), .mon_en(1'b1),
    .fb_bin(fb_bin), .lock(lock_q), .lol(lol));

  logic [5:0] cal_dt_i, cal_dt_q;
  logic [4:0] cal_sk_i, cal_sk_q;
  zq_iqcal u_iq (
    .refclk(refclk), .rst_n(rst_ref_n), .start(iq_start), .abort(iq_abort),
    .cmp_quad(cmp_quad), .cmp_duty(cmp_duty),
    .dt_i(cal_dt_i), .sk_i(cal_sk_i), .dt_q(cal_dt_q), .sk_q(cal_sk_q),
    .det_sel(det_sel), .det_swap(det_swap), .cmp_swap(cmp_swap), .cmp_clk(cmp_clk),
    .busy(iq_busy), .done(iq_done), .fail(iq_fail));

  assign dt_i = trim_ovr ? ovr_dt_i : cal_dt_i;
  assign sk_i = trim_ovr ? ovr_sk_i : cal_sk_i;
  assign dt_q = trim_ovr ? ovr_dt_q : cal_dt_q;
  assign sk_q = trim_ovr ? ovr_sk_q : cal_sk_q;

  // the watchdog acts at once, through gates
  assign lock     = lock_q   & ~lost_fb;
  assign ready    = ready_q  & ~lost_fb;
  assign cp_en    = cp_en_q  & ~lost_fb;
  assign hold     = hold_q     | lost_fb;
  assign hold_trk = hold_trk_q | lost_fb;
endmodule
