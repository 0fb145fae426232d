`timescale 1ps/1fs
`include "zq_params.svh"
// zq_logic_tb: the logic's own bench.  zq_logic (rtl/) closes its loops
// around the real-number model of the core (model/zq_core_m.sv, instance
// dut_m; parameters from zq_params.svh on the -I path).  Each case starts
// from rst_n with the model's knobs at their defaults, drives one scenario
// and checks what the architecture asks of the logic.  Cases (+case=NAME,
// all by default, in this order):
//   lock14 lock16 lock18  from reset at each rate strap: lock, ready, the ring
//                         at rate x f_ref, band search done, I/Q codes on
//                         their targets, hold_trk released only after lock
//   band_lo               f_ref set so the target lies 10 % of a band step
//                         below band 0: band search must end in band 0, the
//                         nearer of the bracketing pair (0, 1)
//   band_hi               the target 10 % of a step below band 14: band 14,
//                         the nearer of (14, 15)
//   cal_stuck             cmp_quad stuck at 1: cal_fail, every code at mid,
//                         ready still comes
//   ref_stop              ref stopped for 1 us in ready: lock and ready fall
//                         within 100 ns, pump off, hold and hold_trk on,
//                         ref_lost set; relock through band search
//   divsel_search         a div_sel write (x16 -> x18) during band search:
//                         the search restarts, lock at x18
//   step_lol              in ready, ring_step_pct = 0.2 with loop_open = 1 for
//                         3 x 2048 ref cycles: loss of lock (lol); then
//                         loop_open = 0: relock through band search
//   trk_hi, trk_lo        in ready, the ring slows (x14) or speeds up (x16)
//                         in a ramp until tracking reaches its range end
//                         (trk_hi or trk_lo): restart from band search, relock
//   cmp_offset            comparator offsets +40 mV, then (a second reset)
//                         -40 mV on both comparators (design review DR-6): the
//                         codes still meet their targets
//   fb_jitter             in ready, fb's edges +-10 ps for 100 us (25000 ref
//                         cycles): no loss of lock, lock and ready stay
//                         (design review DR-3)
//   vddring_step          in ready, the ring's rail 20 mV up for 2 x 2048 ref
//                         cycles: no loss of lock, no restart, the band kept
//                         (design review DR-3)
//   start_hold            CTRL.start = 0 written right after reset: the
//                         sequence waits before band search (500 ref cycles);
//                         start = 1 lets it go on to ready (second plan review)
//   canc_wait             the wait before cancellation (review T5): with
//                         CANC_WAIT at its reset value (read back), cancel_en
//                         rises that many x 256 ref cycles after band search
//                         ends, not before; then with 8 written, a div_sel
//                         write during the wait restarts it from the new band
//                         search's end, where 4 written during the new wait
//                         is honoured; then cancel_off = 1: cancel_en stays
//                         low and ready comes
//   acq_timeout           fb's edges +-100 ps from reset (review S4: inwin,
//                         +-20 ps, chatters and lock never comes): each ACQ
//                         times out after 1024 ref cycles and restarts from
//                         band search; ACQ_STAT.acq_fail (sticky) after the
//                         4th time-out in a row, not before; the retries go
//                         on, a cleared flag comes back at the next time-out;
//                         fb clean again: lock and ready, the try count
//                         cleared, the flag kept until written 1; no model
//                         assertion
//   divsel_hold           a div_sel write (x16 -> x18) just before hold rises:
//                         in ready, timed so that the model's lock_frequency
//                         window closes between the write and hold's rise;
//                         then (a second reset) at band search's end, in
//                         ACQ's first cycles: one restart each, lock at x18,
//                         no model assertion
// Every other case writes CANC_WAIT = 1 (1.024 us) right after reset, so that
// the reset value's wait (about 100 us) is run once, in canc_wait.  In every
// case: cancel_en rises only with lock, at least 16 ref cycles after lock
// and CANC_WAIT x 256 ref cycles after the last band change, and the I/Q
// correction starts at least 64 ref cycles after cancel_en rose (with
// cancel_off = 1, with cancel_en low).
// Every case also fails on a model assertion (dut_m.assert_fail).  Output:
// one line per case ("case NAME: pass" or "case NAME: MISS ..." with every
// failed check), then "failures = N" (failed checks) and the failing cases
// by name.  An unknown case name is an error: failures = 1 and a non-zero
// exit.  Lengths are counts of ref cycles; the model's fb jitter uses its own
// fixed seed.
module zq_logic_tb #(
  parameter real DT_PS = 10.0      // the model's time step
);
  import zq_params::*;

  // ------------------------------------------------------------------ clock
  real  tref_ps = 4000.0;                  // 250 MHz unless a case moves it
  logic refclk = 1'b0, ref_run = 1'b1;
  always begin
    #(tref_ps / 2.0);
    if (ref_run) refclk = ~refclk;
  end

  // ------------------------------------------------------------------ DUT and model
  logic       rst_n = 1'b1;           // falls at 1 ps: a reset edge for every domain
  logic [1:0] rate = 2'b01;
  logic       reg_en = 1'b0, reg_we = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  wire  [7:0] reg_rdata;
  wire        lock, ready, bias_en, kick, hold, hold_trk, cp_en, div_rstb, cancel_en;
  wire  [3:0] band;
  wire  [1:0] div_sel;
  wire  [5:0] vga_gain, dt_i, dt_q;
  wire  [4:0] sk_i, sk_q;
  wire        det_sel, det_swap, cmp_clk, cmp_swap;
  wire        fb, inwin, trk_hi, trk_lo, cmp_quad, cmp_duty;

  zq_logic dut (.*);

  zq_core_m #(.DT_PS(DT_PS)) dut_m (
    .refclk(refclk), .bias_en(bias_en), .kick(kick), .band(band), .div_sel(div_sel),
    .hold(hold), .hold_trk(hold_trk), .cp_en(cp_en), .div_rstb(div_rstb),
    .cancel_en(cancel_en), .vga_gain(vga_gain), .dt_i(dt_i), .sk_i(sk_i), .dt_q(dt_q),
    .sk_q(sk_q), .det_sel(det_sel), .det_swap(det_swap), .cmp_clk(cmp_clk),
    .cmp_swap(cmp_swap), .fb(fb), .inwin(inwin), .trk_hi(trk_hi), .trk_lo(trk_lo),
    .cmp_quad(cmp_quad), .cmp_duty(cmp_duty));

  // ------------------------------------------------------------------ bookkeeping
  integer failures = 0, case_miss = 0, cyc = 0;
  string  cur = "", failed_cases = "";
  integer n_search = 0;          // band searches started (zq_bandsearch start pulses)
  // ref cycles (cyc) of: the last band change, lock's last rise, cancel_en's
  // last rise, band search's last end (the cycle after its done); rises of cancel_en
  integer cyc_band = 0, cyc_lock = 0, cyc_cancel = -1, cyc_bsd = -1, n_cancel_rise = 0;
  integer n_lock_fall = 0;       // falling edges of lock
  integer n_trk_early = 0;       // ref cycles with hold_trk = 0 while lock = 0, 3 in a row
  integer trk_run = 0;
  real t_rel = 0, t_lock = -1;
  // ACQ (state 6) left for RESTART (11) with no restart asked: the time-outs,
  // and the ref cycles each ACQ lasted (shortest and longest of them)
  integer n_acq_to = 0, acq_c0 = 0, acq_len_min = 0, acq_len_max = 0;
  logic [3:0] st_acq = '0;
  always @(posedge refclk) begin
    if (dut.seq_state == 4'd6 && st_acq != 4'd6) acq_c0 = cyc;
    if (st_acq == 4'd6 && dut.seq_state == 4'd11) begin
      if (n_acq_to == 0 || cyc - acq_c0 < acq_len_min) acq_len_min = cyc - acq_c0;
      if (n_acq_to == 0 || cyc - acq_c0 > acq_len_max) acq_len_max = cyc - acq_c0;
      n_acq_to++;
    end
    st_acq = dut.seq_state;
  end

  always @(posedge refclk) begin
    cyc++;
    if (dut.u_bs.start) n_search++;
    if (dut.u_bs.done) cyc_bsd = cyc;     // the cycle after band search's last edge
    // second plan review, case 5: tracking runs only after lock (lock falls
    // one cycle before the sequencer's restart raises hold_trk again)
    if (rst_n && hold_trk === 1'b0 && lock !== 1'b1) begin
      trk_run++;
      if (trk_run == 3) n_trk_early++;
    end else trk_run = 0;
  end
  always @(negedge lock) if (rst_n) n_lock_fall++;

  // ------------------------------------------------------------------ the wait before cancellation
  // CANC_WAIT as last written (cw_cur; -1 until written or read back) and
  // CTRL.cancel_off (coff_cur), both kept by reg_wr; checked at every rise of
  // cancel_en and at every start of the I/Q correction
  integer cw_cur = -1, wait_code = 1;     // wait_code: written by start_run (-1: none)
  logic   coff_cur = 1'b0;
  logic [3:0] st_prev = '0;
  always @(band) cyc_band = cyc;
  always @(posedge lock) cyc_lock = cyc;
  always @(posedge cancel_en) if (rst_n) begin
    n_cancel_rise++;
    cyc_cancel = cyc;
    if (lock !== 1'b1) miss("cancel_en rose with lock = 0");
    else if (cyc - cyc_lock < 16) miss($sformatf("cancel_en rose %0d ref cycles after lock (16 at least)", cyc - cyc_lock));
    if (cw_cur >= 0 && cyc - cyc_band < 256 * cw_cur)
      miss($sformatf("cancel_en rose %0d ref cycles after the last band change, CANC_WAIT %0d (%0d cycles)",
                     cyc - cyc_band, cw_cur, 256 * cw_cur));
    if (coff_cur) miss("cancel_en rose with cancel_off = 1");
  end
  always @(posedge refclk) begin
    if (rst_n && dut.seq_state == 4'd9 && st_prev != 4'd9) begin   // CAL begins
      if (coff_cur) begin
        if (cancel_en !== 1'b0) miss("I/Q correction with cancel_en = 1 and cancel_off = 1");
      end else if (cancel_en !== 1'b1 || cyc_cancel < 0 || cyc - cyc_cancel < 64)
        miss($sformatf("I/Q correction began with cancel_en %b, %0d ref cycles after it rose",
                       cancel_en, cyc - cyc_cancel));
    end
    st_prev = dut.seq_state;
  end
  real t_bs_start = -1, t_bs_done = -1;   // the last band search's start and end
  integer bs_c_t0 = -1, bs_c_nb = -1;     // the last step's two counts, as decided
  always @(posedge refclk) begin
    if (dut.u_bs.start) t_bs_start = $realtime;
    if (dut.u_bs.done)  t_bs_done = $realtime;
    if (dut.u_bs.busy && dut.u_bs.last && dut.u_bs.step == 3) bs_c_t0 = dut.u_bs.c_sat;
    if (dut.u_bs.busy && dut.u_bs.last && dut.u_bs.step == 4) bs_c_nb = dut.u_bs.c_sat;
  end
  // each I/Q search pass's code, as the iq bench prints them (DR-6)
  always @(posedge refclk)
    if (dut.u_iq.busy && dut.u_iq.t == dut.u_iq.STEP - 1 && dut.u_iq.bitn == 0)
      $display("  iqcal %0s, %0s pass: %0d", (dut.u_iq.srch == 0) ? "dt_i" : (dut.u_iq.srch == 1) ? "dt_q - dt_i + 64" : "sk_q",
               dut.u_iq.pass ? "swapped" : "straight", dut.u_iq.c1);

  always @(posedge lock) if (t_lock < 0) t_lock = $realtime;

  task automatic miss(input string why);
    failures++;
    case_miss++;
    $display("  MISS %s: %s", cur, why);
  endtask

  // ------------------------------------------------------------------ helpers
  task automatic knobs_default();
    dut_m.temp_c = P_TEMP;
    dut_m.vddring_v = P_VDDRING;
    dut_m.cmp_quad_offset_v = 0.0;
    dut_m.cmp_duty_offset_v = 0.0;
    dut_m.cmp_quad_stuck = -1;
    dut_m.cmp_duty_stuck = -1;
    dut_m.fb_jitter_ps = 0.0;
    dut_m.ring_step_pct = 0.0;
    dut_m.loop_open = 0;
  endtask

  task automatic start_run(input logic [1:0] r, input real tref);
    rst_n = 1'b0;
    ref_run = 1'b1;
    knobs_default();
    rate = r;
    tref_ps = tref;
    repeat (8) @(posedge refclk);
    #(tref_ps / 4.0) rst_n = 1'b1;
    t_rel = $realtime;
    t_lock = -1;
    n_search = 0;
    n_lock_fall = 0;
    n_trk_early = 0;
    cw_cur = -1;
    coff_cur = 1'b0;
    cyc_cancel = -1;
    cyc_bsd = -1;
    n_cancel_rise = 0;
    n_acq_to = 0;
    // the short wait of the cases that do not test it (canc_wait sets
    // wait_code itself); the register block leaves reset 2 cycles after rst_n
    if (wait_code >= 0) begin
      wait_cycles(3);
      reg_wr(5'h08, 8'(wait_code));
    end
  endtask

  task automatic reg_wr(input logic [4:0] a, input logic [7:0] d);
    @(negedge refclk);
    reg_en = 1'b1; reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge refclk);
    reg_en = 1'b0; reg_we = 1'b0;
    if (a == 5'h08) cw_cur = d;
    if (a == 5'h00) coff_cur = d[1];
  endtask

  task automatic reg_rd(input logic [4:0] a, output logic [7:0] d);
    @(negedge refclk);
    reg_en = 1'b1; reg_we = 1'b0; reg_addr = a;
    @(negedge refclk);
    d = reg_rdata;
    reg_en = 1'b0;
  endtask

  task automatic wait_ready(input integer maxc, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < maxc; i++) begin
      @(posedge refclk);
      if (ready === 1'b1) begin ok = 1'b1; break; end
    end
  endtask

  task automatic wait_cycles(input integer n);
    repeat (n) @(posedge refclk);
  endtask

  function automatic real rate_n(input logic [1:0] r);
    return (r == 2'b00) ? 14.0 : (r == 2'b01) ? 16.0 : 18.0;
  endfunction

  // the ring's frequency in band b at vmid (the model's table; vtrk at vmid,
  // the corner's temperature and rail: every relative factor is 1)
  function automatic real f_mid(input integer b);
    integer k;
    k = 0;
    for (int i = 0; i < P_NVC - 1; i++) if (P_VMID >= P_VC[i]) k = i;
    return P_F[b*P_NVC + k] + (P_F[b*P_NVC + k + 1] - P_F[b*P_NVC + k])
           * (P_VMID - P_VC[k]) / (P_VC[k + 1] - P_VC[k]);
  endfunction

  task automatic check_model();
    if (dut_m.assert_fail != 0) miss($sformatf("%0d model assertion(s) fired", dut_m.assert_fail));
  endtask

  // in lock at rate n: the ring at n x f_ref
  task automatic check_freq(input real n);
    real ppm;
    ppm = (dut_m.f_ring_hz / (n * 1e12 / tref_ps) - 1.0) * 1e6;
    if (ppm > 1000.0 || ppm < -1000.0)
      miss($sformatf("ring %0.4f GHz, %0.0f ppm off %0.0f x f_ref", dut_m.f_ring_hz * 1e-9, ppm, n));
  endtask

  // the I/Q codes on their targets: each residual within one code step
  task automatic check_codes(input string tag);
    real ed, eq, es;
    ed = dut_m.duty_i_pct - 50.0;
    eq = dut_m.duty_q_pct - dut_m.duty_i_pct;
    es = dut_m.skew_s;
    $display("  %s codes dt_i %0d dt_q %0d sk_i %0d sk_q %0d: duty I %+0.3f %%, Q-I %+0.3f %%, skew %+0.3f ps",
             tag, dt_i, dt_q, sk_i, sk_q, ed, eq, es * 1e12);
    if (ed > P_DT_STEP_PCT || ed < -P_DT_STEP_PCT)
      miss($sformatf("%s: I's duty %+0.3f %% off 50 %% (step %0.3f %%)", tag, ed, P_DT_STEP_PCT));
    if (eq > P_DT_STEP_PCT || eq < -P_DT_STEP_PCT)
      miss($sformatf("%s: Q's duty %+0.3f %% off I's (step %0.3f %%)", tag, eq, P_DT_STEP_PCT));
    if (es > P_SK_STEP_S || es < -P_SK_STEP_S)
      miss($sformatf("%s: skew %+0.3f ps (step %0.3f ps)", tag, es * 1e12, P_SK_STEP_S * 1e12));
  endtask

  task automatic check_status(input logic [7:0] want, input logic [7:0] mask, input string what);
    logic [7:0] s;
    reg_rd(5'h02, s);
    if ((s & mask) !== (want & mask))
      miss($sformatf("STATUS %08b, expected %08b under mask %08b (%s)", s, want, mask, what));
  endtask

  // from reset to ready; checks common to every run that should lock
  task automatic run_to_ready(input logic [1:0] r, input real tref, input integer maxc,
                              output bit ok);
    start_run(r, tref);
    wait_ready(maxc, ok);
    if (!ok) miss($sformatf("no ready within %0d ref cycles (state %0d, band %0d, lock %b)",
                            maxc, dut.seq_state, band, lock));
  endtask

  // ------------------------------------------------------------------ cases
  task automatic case_lock(input logic [1:0] r);
    bit ok;
    run_to_ready(r, 4000.0, 6000, ok);
    if (!ok) return;
    $display("  lock %0.3f us after reset release, band %0d, ring %0.4f GHz, vctrl %0.3f V, ready %0.3f us",
             (t_lock - t_rel) * 1e-6, band, dut_m.f_ring_hz * 1e-9, dut_m.vctrl_v,
             ($realtime - t_rel) * 1e-6);
    $display("  ref cycles from reset release: band search %0d to %0d, lock at %0d, ready at %0d",
             integer'((t_bs_start - t_rel) / tref_ps), integer'((t_bs_done - t_rel) / tref_ps),
             integer'((t_lock - t_rel) / tref_ps), integer'(($realtime - t_rel) / tref_ps));
    if (div_sel !== r) miss($sformatf("div_sel %b, straps %b", div_sel, r));
    if (n_search != 1) miss($sformatf("%0d band searches, expected 1", n_search));
    if (n_trk_early != 0) miss("hold_trk released while lock = 0");
    check_freq(rate_n(r));
    check_codes("after correction");
    check_status(8'b1000_1101, 8'b1001_1111, "locked, band_done, cal_done, ready, no cal_fail, no lol");
    check_model();
  endtask

  task automatic case_band(input bit hi);
    integer f_band_i, s_band_i, want;
    real target, fref, ff, fs;
    bit ok;
    // the pair (0, 1) or (14, 15); the target 10 % of the step below the
    // faster band, which is then the nearer one: the faster band counts
    // 64.3 over 64 ref cycles, the slower about 61.4, so the sum rule
    // decides with more than 2 counts to spare, and the slower band's count
    // stays below 64 so the search does reach its last step
    f_band_i = hi ? 14 : 0;
    s_band_i = f_band_i + 1;
    ff = f_mid(f_band_i);
    fs = f_mid(s_band_i);
    target = ff - 0.1 * (ff - fs);
    want = f_band_i;
    fref = target / 16.0;
    $display("  bands %0d, %0d at vmid: %0.4f, %0.4f GHz; target %0.4f GHz (f_ref %0.3f MHz): expect band %0d",
             f_band_i, s_band_i, ff * 1e-9, fs * 1e-9, target * 1e-9, fref * 1e-6, want);
    start_run(2'b01, 1e12 / fref);
    bs_c_t0 = -1;
    bs_c_nb = -1;
    ok = 1'b0;
    for (int i = 0; i < 2000; i++) begin
      @(posedge refclk);
      if (dut.u_bs.done) begin ok = 1'b1; break; end
    end
    if (!ok) begin miss("band search did not end within 2000 ref cycles"); return; end
    @(posedge refclk);
    $display("  band search ended in band %0d after %0d ref cycles (last step: t0 count %0d, its neighbour %0d)",
             band, integer'(($realtime - t_rel) / tref_ps), bs_c_t0, bs_c_nb);
    if (band !== 4'(want)) miss($sformatf("band %0d, the nearer bracketing band is %0d", band, want));
    wait_ready(8000, ok);
    if (!ok) miss("no ready after the search");
    else check_freq(16.0);
    check_model();
  endtask

  task automatic case_cal_stuck();
    bit ok;
    start_run(2'b01, 4000.0);
    dut_m.cmp_quad_stuck = 1;
    wait_ready(8000, ok);
    if (!ok) begin miss("no ready with cmp_quad stuck at 1 (hang)"); return; end
    if (dut.u_iq.fail !== 1'b1) miss("cal_fail not set");
    if (dt_i !== 6'd32 || dt_q !== 6'd32 || sk_i !== 5'd16 || sk_q !== 5'd16)
      miss($sformatf("codes not at mid: dt_i %0d dt_q %0d sk_i %0d sk_q %0d", dt_i, dt_q, sk_i, sk_q));
    check_status(8'b1001_1001, 8'b1001_1001, "locked, cal_done, cal_fail, ready");
    check_model();
  endtask

  task automatic case_ref_stop();
    bit ok;
    integer s0;
    real t_stop;
    run_to_ready(2'b01, 4000.0, 6000, ok);
    if (!ok) return;
    s0 = n_search;
    wait_cycles(100);
    #(tref_ps / 8.0);
    ref_run = 1'b0;                       // ref stops (stays at its level)
    t_stop = $realtime;
    #(100000.0);                          // 100 ns
    if (lock !== 1'b0 || ready !== 1'b0)
      miss($sformatf("100 ns after ref stopped: lock %b ready %b", lock, ready));
    if (cp_en !== 1'b0 || hold !== 1'b1 || hold_trk !== 1'b1)
      miss($sformatf("100 ns after ref stopped: cp_en %b hold %b hold_trk %b", cp_en, hold, hold_trk));
    #(900000.0);                          // 1 us in all
    ref_run = 1'b1;
    wait_ready(6000, ok);
    if (!ok) begin miss("no ready after ref came back"); return; end
    $display("  ready again %0.3f us after ref came back", ($realtime - t_stop - 1e6) * 1e-6);
    if (n_search != s0 + 1) miss($sformatf("%0d band searches after ref came back, expected 1", n_search - s0));
    check_freq(16.0);
    check_status(8'b1100_0001, 8'b1100_0011, "ref_lost, no lol, locked, ready");
    check_model();
  endtask

  task automatic case_divsel_search();
    bit ok;
    start_run(2'b01, 4000.0);
    ok = 1'b0;
    for (int i = 0; i < 400; i++) begin
      @(posedge refclk);
      if (dut.u_bs.busy) begin ok = 1'b1; break; end
    end
    if (!ok) begin miss("band search never started"); return; end
    wait_cycles(150);                      // inside the search (its fine steps)
    if (!dut.u_bs.busy) miss("band search not running at the write");
    reg_wr(5'h00, 8'b0000_1001);           // start = 1, div_sel = 10 (x18)
    wait_ready(6000, ok);
    if (!ok) begin miss("no ready after the div_sel write"); return; end
    if (n_search != 2) miss($sformatf("%0d band searches, expected 2 (one restarted)", n_search));
    if (div_sel !== 2'b10) miss($sformatf("div_sel %b after writing 10", div_sel));
    check_freq(18.0);
    check_model();
  endtask

  task automatic case_step_lol();
    bit ok, lol_seen;
    integer s0, c0;
    run_to_ready(2'b01, 4000.0, 6000, ok);
    if (!ok) return;
    s0 = n_search;
    wait_cycles(200);
    check_model();                          // nothing may fire before the step
    dut_m.ring_step_pct = 0.2;
    dut_m.loop_open = 1;
    c0 = cyc;
    lol_seen = 1'b0;
    // the loop stays open for three count windows (3 x 2048 ref cycles)
    for (int i = 0; i < 3 * 2048; i++) begin
      @(posedge refclk);
      if (dut.u_ld.lol && !lol_seen) begin
        lol_seen = 1'b1;
        $display("  loss of lock %0d ref cycles after the step", cyc - c0);
      end
    end
    if (!lol_seen) miss("no loss of lock with fb 0.2 % off for 3 x 2048 ref cycles");
    if (lock !== 1'b0 || ready !== 1'b0) miss($sformatf("lock %b ready %b with the loop open", lock, ready));
    // the model's lock_frequency check is off while loop_open = 1
    // (model/zq_core_m.sv), so any firing in this case counts
    dut_m.loop_open = 0;
    wait_ready(8000, ok);
    if (!ok) begin miss("no relock after loop_open = 0"); return; end
    if (n_search < s0 + 1) miss("relock without a band search");
    check_freq(16.0);
    check_status(8'b1000_0011, 8'b1000_0011, "lol (sticky), locked, ready");
    check_model();
  endtask

  // hi: the ring slows (rate x14, so that the slowed ring still reaches the
  // target in band 0 after the restart); lo: the ring speeds up (x16)
  task automatic case_trk(input bit hi);
    bit ok, seen;
    integer s0, c0;
    logic [1:0] r;
    r = hi ? 2'b00 : 2'b01;
    run_to_ready(r, 4000.0, 6000, ok);
    if (!ok) return;
    s0 = n_search;
    // a slow drift: the ring's frequency moves 0.05 % every 20 ref cycles
    // (0.625 %/us) while vctrl is within 50 mV of vmid, and waits for
    // tracking to take vctrl back otherwise (a faster drift than tracking's
    // unity gain would take vctrl out of its window first); the loop holds
    // the ring and tracking follows until vtrk reaches its range end
    seen = 1'b0;
    c0 = cyc;
    for (int i = 0; i < 80000 && !seen; i++) begin
      @(posedge refclk);
      if (i % 20 == 0 && dut_m.ring_step_pct > -40.0 && dut_m.ring_step_pct < 40.0
          && dut_m.vctrl_v < P_VMID + 0.05 && dut_m.vctrl_v > P_VMID - 0.05)
        dut_m.ring_step_pct = dut_m.ring_step_pct + (hi ? -0.05 : 0.05);
      if ((hi ? trk_hi : trk_lo) === 1'b1) seen = 1'b1;
    end
    if (!seen) begin
      miss($sformatf("tracking reached no range end (ring step %0.2f %%, vtrk %0.3f V)",
                     dut_m.ring_step_pct, dut_m.vtrk_v));
      return;
    end
    $display("  trk_%s after %0d ref cycles, ring step %0.2f %%, vtrk %0.3f V, vctrl %0.3f V",
             hi ? "hi" : "lo", cyc - c0, dut_m.ring_step_pct, dut_m.vtrk_v, dut_m.vctrl_v);
    if (n_lock_fall != 0) miss("lock fell before tracking reached its end");
    wait_cycles(8);
    if (n_search != s0 + 1) miss("no band search within 8 ref cycles of the range end");
    if (ready !== 1'b0) miss("ready still 1 after the restart");
    wait_ready(8000, ok);
    if (!ok) begin miss($sformatf("no relock after the restart (band %0d)", band)); return; end
    $display("  relocked in band %0d", band);
    check_freq(rate_n(r));
    check_model();
  endtask

  task automatic case_cmp_offset();
    bit ok;
    for (int k = 0; k < 2; k++) begin
      start_run(2'b01, 4000.0);
      dut_m.cmp_quad_offset_v = k ? -0.040 : 0.040;
      dut_m.cmp_duty_offset_v = k ? -0.040 : 0.040;
      wait_ready(8000, ok);
      if (!ok) begin miss("no ready"); return; end
      if (dut.u_iq.fail) miss($sformatf("cal_fail with %+0.0f mV", k ? -40.0 : 40.0));
      check_codes(k ? "offsets -40 mV" : "offsets +40 mV");
      check_model();
    end
  endtask

  task automatic case_fb_jitter();
    bit ok;
    integer s0;
    run_to_ready(2'b01, 4000.0, 6000, ok);
    if (!ok) return;
    s0 = n_search;
    dut_m.fb_jitter_ps = 10.0;
    for (int i = 0; i < 25000; i++) begin
      @(posedge refclk);
      if (lock !== 1'b1 || ready !== 1'b1) begin
        miss($sformatf("lock %b ready %b after %0d ref cycles with fb +-10 ps", lock, ready, i));
        break;
      end
    end
    if (dut.lol_set || n_search != s0 || n_lock_fall != 0)
      miss("loss of lock or a restart with fb +-10 ps");
    check_status(8'b1000_0001, 8'b1000_0011, "locked, no lol, ready");
    check_model();
  endtask

  task automatic case_vddring_step();
    bit ok;
    integer s0;
    logic [3:0] b0;
    run_to_ready(2'b01, 4000.0, 6000, ok);
    if (!ok) return;
    s0 = n_search;
    b0 = band;
    dut_m.vddring_v = P_VDDRING + 0.020;
    for (int i = 0; i < 2 * 2048; i++) begin
      @(posedge refclk);
      if (lock !== 1'b1 || ready !== 1'b1) begin
        miss($sformatf("lock %b ready %b %0d ref cycles after the 20 mV step", lock, ready, i));
        break;
      end
    end
    if (n_search != s0 || band !== b0) miss($sformatf("restart or band change: band %0d -> %0d", b0, band));
    check_freq(16.0);
    check_status(8'b1000_0001, 8'b1000_0011, "locked, no lol, ready");
    check_model();
  endtask

  task automatic case_start_hold();
    bit ok;
    logic [7:0] st;
    start_run(2'b01, 4000.0);
    wait_cycles(3);                        // the register block leaves reset
    reg_wr(5'h00, 8'b0000_0100);           // start = 0, div_sel = 01 kept
    wait_cycles(500);
    if (n_search != 0) miss("band search started with CTRL.start = 0");
    reg_rd(5'h07, st);
    if (st[3:0] !== 4'd4) miss($sformatf("sequencer in state %0d, expected 4 (START)", st[3:0]));
    if (hold !== 1'b1 || hold_trk !== 1'b1 || cp_en !== 1'b0 || lock !== 1'b0 || ready !== 1'b0)
      miss("outputs not held before band search");
    reg_wr(5'h00, 8'b0000_0101);           // start = 1
    wait_ready(6000, ok);
    if (!ok) begin miss("no ready after start = 1"); return; end
    if (n_search != 1) miss($sformatf("%0d band searches, expected 1", n_search));
    check_freq(16.0);
    check_model();
  endtask

  // from the end of band search (cyc_bsd) to cancel_en's rise: cw x 256 ref
  // cycles (+2), no rise before (waits at most 2000 cycles more for it)
  task automatic wait_cancel(input integer cw, input string what, output bit ok);
    integer c0;
    ok = 1'b0;
    c0 = cyc_bsd;
    for (int i = 0; i < 256 * cw + 2000; i++) begin
      @(posedge refclk);
      if (cancel_en === 1'b1) begin ok = 1'b1; break; end
    end
    if (!ok) begin
      miss($sformatf("%s: no cancel_en within %0d ref cycles of band search's end", what, 256 * cw + 2000));
      return;
    end
    $display("  cancel_en %s: %0d ref cycles after band search ended (CANC_WAIT %0d: %0d), %0d after lock",
             what, cyc_cancel - c0, cw, 256 * cw, cyc_cancel - cyc_lock);
    if (c0 < 0 || cyc_cancel - c0 < 256 * cw || cyc_cancel - c0 > 256 * cw + 2)
      miss($sformatf("%s: cancel_en %0d ref cycles after band search ended, expected %0d to %0d",
                     what, cyc_cancel - c0, 256 * cw, 256 * cw + 2));
  endtask

  task automatic case_canc_wait();
    bit ok;
    logic [7:0] d;
    integer cw0, s0;
    // 1. the reset value, read back through the register port
    wait_code = -1;
    start_run(2'b01, 4000.0);
    wait_code = 1;
    wait_cycles(3);
    reg_rd(5'h08, d);
    cw0 = d;
    cw_cur = cw0;
    $display("  CANC_WAIT reset value %0d (%0.3f us)", cw0, cw0 * 256 * tref_ps * 1e-6);
    if (cw0 == 0) miss("CANC_WAIT resets to 0: no wait");
    for (int i = 0; i < 2000 && cyc_bsd < 0; i++) @(posedge refclk);
    wait_cancel(cw0, "at the reset value", ok);
    if (!ok) return;
    if (n_lock_fall != 0 || n_search != 1) miss("lock fell or a restart during the wait");
    wait_ready(4000, ok);
    if (!ok) begin miss("no ready after cancel_en"); return; end
    check_codes("after the reset value's wait");
    check_model();
    // 2. a shorter wait written, and a restart during it
    wait_code = 8;
    start_run(2'b01, 4000.0);
    wait_code = 1;
    reg_rd(5'h08, d);
    if (d !== 8'd8) miss($sformatf("CANC_WAIT reads %0d after writing 8", d));
    for (int i = 0; i < 2000 && cyc_bsd < 0; i++) @(posedge refclk);
    wait_cycles(1000);
    if (lock !== 1'b1 || cancel_en !== 1'b0 || dut.seq_state !== 4'd7)
      miss($sformatf("1000 ref cycles into the wait: lock %b cancel_en %b state %0d (7 expected)",
                     lock, cancel_en, dut.seq_state));
    s0 = n_search;
    cyc_bsd = -1;
    reg_wr(5'h00, 8'b0000_1001);           // start = 1, div_sel = 10 (x18): a restart
    for (int i = 0; i < 2000 && cyc_bsd < 0; i++) @(posedge refclk);
    if (n_search != s0 + 1) miss("no band search after the div_sel write");
    wait_cycles(500);
    reg_wr(5'h08, 8'd4);                   // shorter, during the new wait
    wait_cancel(4, "after a restart and 4 written", ok);
    if (!ok) return;
    if (n_cancel_rise != 1) miss($sformatf("cancel_en rose %0d times, once expected", n_cancel_rise));
    wait_ready(4000, ok);
    if (!ok) begin miss("no ready after the restart"); return; end
    check_freq(18.0);
    check_model();
    // 3. cancel_off = 1: no cancellation, the sequence goes on to ready
    start_run(2'b01, 4000.0);
    reg_wr(5'h00, 8'b0000_0111);           // start = 1, cancel_off = 1, div_sel = 01 kept
    wait_ready(6000, ok);
    if (!ok) begin miss("no ready with cancel_off = 1"); return; end
    if (n_cancel_rise != 0 || cancel_en !== 1'b0) miss("cancel_en rose with cancel_off = 1");
    check_status(8'b1000_1101, 8'b1000_1101, "locked, band_done, cal_done, ready with cancel_off = 1");
    check_model();
  endtask

  // ACQ_STAT (0x09): acq_fail (bit 0) and the time-outs in a row (3:1)
  task automatic check_acq(input integer fail_want, input integer tries_want, input string what);
    logic [7:0] d;
    reg_rd(5'h09, d);
    $display("  acq %s: ACQ_STAT acq_fail %0d, acq_tries %0d", what, d[0], d[3:1]);
    if (d[0] !== 1'(fail_want) || d[3:1] !== 3'(tries_want))
      miss($sformatf("%s: ACQ_STAT acq_fail %0d acq_tries %0d, expected %0d and %0d",
                     what, d[0], d[3:1], fail_want, tries_want));
  endtask

  task automatic wait_timeouts(input integer n, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < 2000 * n + 4000; i++) begin
      @(posedge refclk);
      if (n_acq_to >= n) begin ok = 1'b1; break; end
    end
    if (!ok) miss($sformatf("%0d ACQ time-outs expected, %0d seen (state %0d)", n, n_acq_to, dut.seq_state));
    wait_cycles(4);                        // acq_fail_set and the register block
  endtask

  // review S4: lock never comes; the time-out restarts, the flag after 4 tries
  task automatic case_acq_timeout();
    bit ok;
    start_run(2'b01, 4000.0);
    // fb's edges uniform in +-100 ps: inwin (+-20 ps) holds a cycle with a
    // probability of about 0.2, 32 in a row about 1e-22
    dut_m.fb_jitter_ps = 100.0;
    wait_timeouts(3, ok);
    if (!ok) return;
    check_acq(0, 3, "after 3 time-outs");
    wait_timeouts(4, ok);
    if (!ok) return;
    check_acq(1, 4, "after 4 time-outs");
    // the retries go on: a 5th band search, the flag cleared during it comes
    // back at its time-out
    for (int i = 0; i < 2000 && n_search < 5; i++) @(posedge refclk);
    if (n_search != 5) miss($sformatf("no 5th band search after the flag (%0d)", n_search));
    reg_wr(5'h09, 8'h01);                  // write 1 to clear
    check_acq(0, 4, "cleared during the 5th try");
    wait_timeouts(5, ok);
    if (!ok) return;
    check_acq(1, 5, "after 5 time-outs");
    $display("  acq time-outs %0d, each ACQ %0d to %0d ref cycles, band searches %0d, lock rose %0s",
             n_acq_to, acq_len_min, acq_len_max, n_search, (t_lock < 0) ? "never" : "(yes)");
    if (acq_len_min != 1024 || acq_len_max != 1024)
      miss($sformatf("ACQ lasted %0d to %0d ref cycles, 1024 expected", acq_len_min, acq_len_max));
    if (n_search != n_acq_to + 1) miss($sformatf("%0d band searches for %0d time-outs", n_search, n_acq_to));
    if (t_lock >= 0 || ready === 1'b1) miss("lock or ready came with fb +-100 ps");
    // fb clean again (the 6th band search runs): lock, ready, the count
    // cleared, the flag sticky until written 1
    dut_m.fb_jitter_ps = 0.0;
    wait_ready(6000, ok);
    if (!ok) begin miss("no ready with fb clean again"); return; end
    $display("  acq ready again after %0d time-outs and %0d band searches", n_acq_to, n_search);
    if (n_acq_to > 6) miss($sformatf("%0d time-outs: the try with fb clean timed out", n_acq_to));
    check_freq(16.0);
    check_acq(1, 0, "in ready");
    reg_wr(5'h09, 8'h01);
    check_acq(0, 0, "written 1 in ready");
    check_status(8'b1000_0001, 8'b1000_0011, "locked, no lol, ready");
    check_model();
  endtask

  // a div_sel write just before hold rises (review S4's smaller points): the
  // model's lock_frequency state must not carry the old rate's window
  task automatic case_divsel_hold();
    bit ok;
    integer s0, c0;
    // 1. in ready: the write when the model's 64-cycle window is at 62 (the
    // posedge's view); it reaches 64 at the negedge after the write's edge,
    // with hold still 0 (the sequencer raises it at the next edge)
    run_to_ready(2'b01, 4000.0, 6000, ok);
    if (!ok) return;
    s0 = n_search;
    ok = 1'b0;
    for (int i = 0; i < 200; i++) begin
      @(posedge refclk);
      if (dut_m.closed_lock === 1'b1 && dut_m.n_chk == 62) begin ok = 1'b1; break; end
    end
    if (!ok) begin miss("the model's lock_frequency window not seen at 62 of 64"); return; end
    fork
      reg_wr(5'h00, 8'b0000_1001);         // start = 1, div_sel = 10 (x18)
      begin
        @(div_sel);
        c0 = cyc;
        @(posedge hold);
        $display("  div_sel 01 -> 10 with the model's window at 63 of 64 cycles; hold rose %0d ref cycle(s) later",
                 cyc - c0);
      end
    join
    wait_ready(6000, ok);
    if (!ok) begin miss("no ready after the write in ready"); return; end
    if (n_search != s0 + 1) miss($sformatf("%0d band searches after the write, 1 expected", n_search - s0));
    check_freq(18.0);
    check_model();
    // 2. at band search's end: the write in ACQ's first cycle
    start_run(2'b01, 4000.0);
    ok = 1'b0;
    for (int i = 0; i < 2000; i++) begin
      @(posedge refclk);
      if (dut.u_bs.done) begin ok = 1'b1; break; end
    end
    if (!ok) begin miss("band search did not end"); return; end
    reg_wr(5'h00, 8'b0000_1001);
    $display("  div_sel 01 -> 10 at band search's end, hold %b at the write", hold);
    wait_ready(6000, ok);
    if (!ok) begin miss("no ready after the write at band search's end"); return; end
    if (n_search != 2) miss($sformatf("%0d band searches, 2 expected", n_search));
    check_freq(18.0);
    check_model();
  endtask

  // ------------------------------------------------------------------ runner
  string names [18];   // filled at the start of the run (no race with a declaration's initialiser)
  task automatic fill_names();
    names = '{"lock14", "lock16", "lock18", "band_lo", "band_hi", "cal_stuck",
                        "ref_stop", "divsel_search", "step_lol", "trk_hi", "trk_lo", "cmp_offset",
                        "fb_jitter", "vddring_step", "start_hold", "canc_wait", "acq_timeout",
                        "divsel_hold"};
  endtask

  task automatic run_case(input string name);
    real t0;
    cur = name;
    case_miss = 0;
    dut_m.assert_fail = 0;
    t0 = $realtime;
    // (an if chain: Icarus 13 mis-sizes a case statement on strings)
    if (name == "lock14") case_lock(2'b00);
    else if (name == "lock16") case_lock(2'b01);
    else if (name == "lock18") case_lock(2'b10);
    else if (name == "band_lo") case_band(1'b0);
    else if (name == "band_hi") case_band(1'b1);
    else if (name == "cal_stuck") case_cal_stuck();
    else if (name == "ref_stop") case_ref_stop();
    else if (name == "divsel_search") case_divsel_search();
    else if (name == "step_lol") case_step_lol();
    else if (name == "trk_hi") case_trk(1'b1);
    else if (name == "trk_lo") case_trk(1'b0);
    else if (name == "cmp_offset") case_cmp_offset();
    else if (name == "fb_jitter") case_fb_jitter();
    else if (name == "vddring_step") case_vddring_step();
    else if (name == "start_hold") case_start_hold();
    else if (name == "canc_wait") case_canc_wait();
    else if (name == "acq_timeout") case_acq_timeout();
    else if (name == "divsel_hold") case_divsel_hold();
    else miss("unknown case name");
    if (case_miss == 0) $display("case %s: pass (%0.1f us simulated)", name, ($realtime - t0) * 1e-6);
    else begin
      $display("case %s: MISS (%0d failed checks)", name, case_miss);
      failed_cases = {failed_cases, " ", name};
    end
  endtask

  initial #1 rst_n = 1'b0;

  initial begin
    string sel;
    bit known;
    fill_names();
    if ($value$plusargs("case=%s", sel)) begin
      known = 1'b0;
      foreach (names[i]) if (names[i] == sel) known = 1'b1;
      if (!known) begin
        $display("unknown case name: %s", sel);
        $display("failures = 1");
        $display("failing cases: %s (unknown)", sel);
        $fatal(1, "unknown case name");
      end
      run_case(sel);
    end else begin
      foreach (names[i]) run_case(names[i]);
    end
    $display("failures = %0d", failures);
    if (failures != 0) $display("failing cases:%s", failed_cases);
    $finish;
  end
endmodule
