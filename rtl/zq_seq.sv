`timescale 1ps/1fs
// zq_seq: the start-up sequencer and its restarts (architecture, "IP ports
// and logic interface"; second plan review, cases 1 to 5).  Ref cycles.
//
//  state    len (ref cycles)        core outputs (others: hold = hold_trk = 1,
//                                    cp_en = kick = cancel_en = 0, bias_en = 1)
//  OFF      reset only              bias_en = 0, div_rstb = 0
//  BIAS     8                       bias on, divider in reset
//  KICK     4                       kick = 1, divider released
//  WAITFB   up to 25 (100 ns)       4 fb edges counted: on.  None: KICK again,
//                                    then osc_fail (sticky) and wait on
//  START    1, or while start = 0   CTRL.start = 0 holds here
//  SEARCH   337 (zq_bandsearch)     vctrl, vtrk held at vmid (257 if band 15 is fast enough)
//  ACQ      until lock, at most     hold = 0, cp_en = 1, tracking still held;
//           1024 (T_ACQ)            no lock by then: RESTART (a time-out, review S4)
//  TRK      16, and until the wait  hold_trk = 0 (only after lock); on to CANCEL
//                                    once canc_wait x 256 ref cycles have passed
//                                    since band search ended (the last band change)
//  CANCEL   64                      cancel_en = !cancel_off, vga_gain = table[band]
//  CAL      1440 (zq_iqcal)         skipped with CTRL.trim_ovr = 1
//  READY    -                       ready = 1
//  RESTART  2                       div_rstb = 0; then START (band search)
//  REFWAIT  64 after ref is back    the watchdog saw ref stop; then RESTART
//
// Restarts from band search (through RESTART and START): a CTRL write that
// changes div_sel or manual_band, a BAND write with manual_band = 1 (from
// START to READY, a search included), loss of lock (ACQ to READY), trk_hi or
// trk_lo while tracking runs (TRK to READY), and ACQ's time-out.  ref lost
// (lost_r) from any state: REFWAIT.  Each restart clears lock and ready (arm = 0).
// ACQ's time-out (review S4): lock may never come (a static phase offset
// beyond the lock window makes inwin chatter).  acq_n counts time-outs in a
// row (saturating at 7, read in ACQ_STAT, 0x09); lock and a register restart
// clear it.  The ACQ_TRIES-th time-out in a row, and every later one, pulses
// acq_fail_set (the sticky acq_fail).  Retries go on after the flag: the
// cause may pass (temperature, supply), and CTRL.start = 0 stops them at the
// next START.
// The wait before cancellation (review T5): the slow delay loop of the
// cancellation path needs about 5 time constants after the last band change
// to bring the replica back to the mixer's null; cwt counts ref cycles from
// band search's end (ACQ entered) and restarts with the sequence, so
// cancel_en rises only after both lock (TRK) and the wait; canc_wait = 0 is
// no wait.  The wait holds whatever cancel_off is (cancel_off only keeps
// cancel_en low).
// Outputs are registered, decoded from the next state: no glitch reaches the
// core.
module zq_seq (
  input  logic        refclk,
  input  logic        rst_n,
  // registers
  input  logic        start,
  input  logic        cancel_off,
  input  logic        manual_band,
  input  logic        trim_ovr,
  input  logic [7:0]  canc_wait,   // units of 256 ref cycles
  input  logic [3:0]  band_man,
  input  logic        reg_restart,
  // core and detectors (synchronised)
  input  logic [11:0] fb_bin,
  input  logic        trk_hi,
  input  logic        trk_lo,
  input  logic        lost_r,
  input  logic        lock,
  input  logic        lol,
  input  logic        bs_done,
  input  logic        iq_done,
  // to the core (registered)
  output logic        bias_en,
  output logic        kick,
  output logic        hold,
  output logic        hold_trk,
  output logic        cp_en,
  output logic        div_rstb,
  output logic        cancel_en,
  output logic        ready,
  // to the blocks
  output logic        ld_arm,
  output logic        bs_start,
  output logic        bs_abort,
  output logic        iq_start,
  output logic        iq_abort,
  output logic        use_man,     // band from man_q instead of the search
  output logic [3:0]  man_q,
  // status
  output logic        band_done,
  output logic        cal_done,
  output logic        osc_fail_set,
  output logic        ref_lost_set,
  output logic        lol_set,
  output logic        acq_fail_set,
  output logic [2:0]  acq_n,       // ACQ time-outs in a row (saturates at 7)
  output logic [3:0]  state
);
  localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, KICK = 4'd2, WAITFB = 4'd3,
                         START = 4'd4, SEARCH = 4'd5, ACQ = 4'd6, TRK = 4'd7,
                         CANCEL = 4'd8, CAL = 4'd9, READY = 4'd10,
                         RESTART = 4'd11, REFWAIT = 4'd12;
  localparam int T_BIAS = 8, T_KICK = 4, T_WAITFB = 25, T_TRK = 16,
                 T_CANCEL = 64, T_RESTART = 2, T_REFWAIT = 64, FB_EDGES = 4;
  // ACQ's time-out: the slowest acquisition in the fitted models is about
  // 0.7 us (the model bench's lock_us 2.13 us from reset, band search 1.344
  // of it), 175 ref cycles; 1024 (4.1 us) is about 6 times that.
  localparam int T_ACQ = 1024;
  // time-outs in a row before acq_fail: 4 tries, about 22 us at x16
  localparam int ACQ_TRIES = 4;

  logic [3:0]  nstate;
  logic [9:0]  tmr, ntmr;
  logic        kick2;          // second kick given
  logic [11:0] fb_mark;
  logic        fb_seen, tracking, running, restart_req;
  logic [15:0] cwt;            // ref cycles since band search ended (saturates)
  logic        wait_done;
  logic        acq_to;         // ACQ's time-out, this cycle

  assign fb_seen  = ((fb_bin - fb_mark) >= 12'(FB_EDGES));
  assign tracking = (state == TRK) || (state == CANCEL) || (state == CAL) || (state == READY);
  assign running  = (state >= START) && (state <= READY);
  assign wait_done = (cwt[15:8] >= canc_wait);
  assign restart_req = running && (reg_restart ||
                       (lol && state >= ACQ) || (tracking && (trk_hi || trk_lo)));

  always_comb begin
    nstate = state;
    ntmr   = tmr + 1'b1;
    if (state != OFF && state != REFWAIT && lost_r) begin
      nstate = REFWAIT;
      ntmr   = '0;
    end else if (restart_req) begin
      nstate = RESTART;
      ntmr   = '0;
    end else begin
      case (state)
        OFF:     begin nstate = BIAS; ntmr = '0; end
        BIAS:    if (tmr == 10'(T_BIAS - 1)) begin nstate = KICK; ntmr = '0; end
        KICK:    if (tmr == 10'(T_KICK - 1)) begin nstate = WAITFB; ntmr = '0; end
        WAITFB:  if (fb_seen) begin
                   nstate = START; ntmr = '0;
                 end else if (tmr == 10'(T_WAITFB - 1)) begin
                   if (!kick2) begin nstate = KICK; ntmr = '0; end
                   else ntmr = tmr;          // osc_fail: wait on for fb
                 end
        START:   if (start) begin nstate = manual_band ? ACQ : SEARCH; ntmr = '0; end
        SEARCH:  if (bs_done) begin nstate = ACQ; ntmr = '0; end
        ACQ:     if (lock) begin nstate = TRK; ntmr = '0; end
                 else if (tmr == 10'(T_ACQ - 1)) begin nstate = RESTART; ntmr = '0; end
        TRK:     if (tmr == 10'(T_TRK - 1)) begin
                   if (wait_done) begin nstate = CANCEL; ntmr = '0; end
                   else ntmr = tmr;          // the wait since band search
                 end
        CANCEL:  if (tmr == 10'(T_CANCEL - 1)) begin
                   nstate = trim_ovr ? READY : CAL; ntmr = '0;
                 end
        CAL:     if (iq_done) begin nstate = READY; ntmr = '0; end
        READY:   ntmr = '0;
        RESTART: if (tmr == 10'(T_RESTART - 1)) begin nstate = START; ntmr = '0; end
        REFWAIT: if (lost_r) ntmr = '0;
                 else if (tmr == 10'(T_REFWAIT - 1)) begin nstate = RESTART; ntmr = '0; end
        default: begin nstate = RESTART; ntmr = '0; end
      endcase
    end
  end

  assign bs_start = (nstate == SEARCH) && (state != SEARCH);
  assign bs_abort = (state == SEARCH) && (nstate != SEARCH) && !bs_done;
  assign iq_start = (nstate == CAL) && (state != CAL);
  assign iq_abort = (state == CAL) && (nstate != CAL) && !iq_done;
  assign acq_to   = (state == ACQ) && (nstate == RESTART) && !restart_req && !lost_r;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      tmr          <= '0;
      cwt          <= '0;
      kick2        <= 1'b0;
      fb_mark      <= '0;
      bias_en      <= 1'b0;
      kick         <= 1'b0;
      hold         <= 1'b1;
      hold_trk     <= 1'b1;
      cp_en        <= 1'b0;
      div_rstb     <= 1'b0;
      cancel_en    <= 1'b0;
      ready        <= 1'b0;
      ld_arm       <= 1'b0;
      use_man      <= 1'b0;
      man_q        <= 4'd8;
      band_done    <= 1'b0;
      cal_done     <= 1'b0;
      osc_fail_set <= 1'b0;
      ref_lost_set <= 1'b0;
      lol_set      <= 1'b0;
      acq_fail_set <= 1'b0;
      acq_n        <= '0;
    end else begin
      state        <= nstate;
      tmr          <= ntmr;
      if (!(nstate >= ACQ && nstate <= READY)) cwt <= '0;
      else if (cwt != 16'hFFFF) cwt <= cwt + 1'b1;
      osc_fail_set <= (state == WAITFB) && kick2 && !fb_seen && (tmr == 10'(T_WAITFB - 2));
      ref_lost_set <= (nstate == REFWAIT) && (state != REFWAIT);
      lol_set      <= lol && (state >= ACQ) && running && !lost_r;
      acq_fail_set <= acq_to && (acq_n >= 3'(ACQ_TRIES - 1));
      if ((state == ACQ && nstate == TRK) || reg_restart) acq_n <= '0;
      else if (acq_to && acq_n != 3'd7) acq_n <= acq_n + 1'b1;
      if (nstate == KICK && state == WAITFB) kick2 <= 1'b1;
      if (nstate == WAITFB && state != WAITFB) fb_mark <= fb_bin;
      if (nstate == START && state != START) begin
        band_done <= 1'b0;
        cal_done  <= 1'b0;
      end
      if (nstate == REFWAIT) begin
        band_done <= 1'b0;
        cal_done  <= 1'b0;
      end
      if (state == START && nstate != START) begin
        use_man <= manual_band;
        man_q   <= band_man;
        if (manual_band) band_done <= 1'b1;
      end
      if (state == SEARCH && bs_done) band_done <= 1'b1;
      if ((state == CAL && iq_done) || (state == CANCEL && nstate == READY)) cal_done <= (state == CAL);
      // core outputs, from the next state
      bias_en   <= (nstate != OFF);
      kick      <= (nstate == KICK);
      div_rstb  <= (nstate != OFF) && (nstate != BIAS) && (nstate != RESTART);
      hold      <= !(nstate >= ACQ && nstate <= READY);
      hold_trk  <= !(nstate >= TRK && nstate <= READY);
      cp_en     <= (nstate >= ACQ && nstate <= READY);
      cancel_en <= (nstate >= CANCEL && nstate <= READY) && !cancel_off;
      ready     <= (nstate == READY);
      ld_arm    <= (nstate >= ACQ && nstate <= READY);
    end
endmodule
