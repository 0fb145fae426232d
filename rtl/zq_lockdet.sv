`timescale 1ps/1fs
// zq_lockdet: lock and loss of lock (architecture, "IP ports and logic
// interface"; design review DR-3).
// Lock: zq_lockwin's inwin is 1 while both PFD pulses stay within the reset
//   pulse plus 20 ps.  Its edges follow the PFD pulses, i.e. ref's rising
//   edge, so it is sampled on ref's FALLING edge (half a period away from
//   them; the sample then has half a period to resolve before the rising-edge
//   counter reads it).  lock = 1 at the rising edge that follows the NRUN-th
//   falling-edge sample of inwin = 1 in a row while arm = 1.  Once set, lock
//   ignores inwin: it is cleared only by arm = 0 or by loss of lock.
// Loss of lock (lol, a one-cycle pulse; lock falls with it), only:
//   - a cycle slip: D = fb_bin - ref count (modulo 2^W) is captured when lock
//     rises; fb_bin is sampled at ref's falling edge, so in lock D is exact
//     and any change is a whole cycle gained or lost.  A change that persists
//     NSLIP cycles is a slip;
//   - a frequency error: fb edges counted over each 2^NWIN = 2048 ref cycles
//     differ from 2048 by more than FTOL = 2 counts (2 counts = 977 ppm, so
//     more than 1000 ppm off is 3 counts or more).  The window in which lock
//     rose is not judged.
//   Either one is confirmed CONFIRM cycles later and dropped if arm fell
//   meanwhile (a returning ref shows a huge D change for the two cycles before
//   the watchdog's flag reaches the sequencer).
// mon_en = 0 switches the loss-of-lock checks off (d_cosim wrapper).
module zq_lockdet #(
  parameter int NRUN    = 32,   // inwin samples in a row for lock
  parameter int W       = 12,   // width of fb_bin
  parameter int NWIN    = 11,   // frequency window 2^11 = 2048 ref cycles
  parameter int FTOL    = 2,    // counts allowed off in the window (977 ppm)
  parameter int NSLIP   = 4,    // cycles a changed D must persist
  parameter int CONFIRM = 4     // cycles between detection and lol
) (
  input  logic         refclk,
  input  logic         rst_n,    // asynchronous assert (synchronised release in zq_logic)
  input  logic         inwin,    // from zq_lockwin, asynchronous to the logic
  input  logic         arm,      // 1 while the sequencer waits for or holds lock
  input  logic         mon_en,   // 1: loss-of-lock checks on
  input  logic [W-1:0] fb_bin,   // zq_fbcount's count in the ref domain
  output logic         lock,
  output logic         lol       // one-cycle pulse on loss of lock
);
  localparam int RB = $clog2(NRUN + 1);

  // inwin on ref's falling edge
  logic inwin_s;
  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) inwin_s <= 1'b0;
    else        inwin_s <= inwin;

  // ref cycle count, free running: the frequency window and the slip check
  logic [W-1:0] ref_cnt;
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) ref_cnt <= '0;
    else        ref_cnt <= ref_cnt + 1'b1;

  logic [W-1:0] d_now, d_lock, fb_mark, win_cnt;
  logic [RB-1:0] run;
  logic [$clog2(NSLIP + 1)-1:0] slip_n;
  logic [$clog2(CONFIRM + 1)-1:0] pend_n;
  logic win_valid, pend, win_end, freq_bad, slip_now;

  assign d_now    = fb_bin - ref_cnt;
  assign win_end  = (ref_cnt[NWIN-1:0] == '0);
  assign win_cnt  = fb_bin - fb_mark;
  assign freq_bad = win_valid && win_end &&
                    ((win_cnt > W'((1 << NWIN) + FTOL)) || (win_cnt < W'((1 << NWIN) - FTOL)));
  assign slip_now = (d_now != d_lock);

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      run       <= '0;
      lock      <= 1'b0;
      lol       <= 1'b0;
      d_lock    <= '0;
      fb_mark   <= '0;
      win_valid <= 1'b0;
      slip_n    <= '0;
      pend      <= 1'b0;
      pend_n    <= '0;
    end else begin
      lol <= 1'b0;
      if (win_end) fb_mark <= fb_bin;
      if (!arm) begin
        run       <= '0;
        lock      <= 1'b0;
        win_valid <= 1'b0;
        slip_n    <= '0;
        pend      <= 1'b0;
        pend_n    <= '0;
      end else if (!lock) begin
        run <= inwin_s ? ((run == RB'(NRUN)) ? run : run + 1'b1) : '0;
        if (inwin_s && run == RB'(NRUN - 1)) begin
          lock   <= 1'b1;           // the NRUN-th sample in a row
          d_lock <= d_now;
        end
        win_valid <= 1'b0;
        slip_n    <= '0;
        pend      <= 1'b0;
        pend_n    <= '0;
      end else if (mon_en) begin
        if (win_end) win_valid <= 1'b1;   // the first whole window starts here
        if (slip_now) slip_n <= (slip_n == ($bits(slip_n))'(NSLIP)) ? slip_n : slip_n + 1'b1;
        else          slip_n <= '0;
        if (!pend && (freq_bad || (slip_now && slip_n == ($bits(slip_n))'(NSLIP - 1)))) begin
          pend   <= 1'b1;
          pend_n <= '0;
        end else if (pend) begin
          if (pend_n == ($bits(pend_n))'(CONFIRM - 1)) begin
            lol       <= 1'b1;
            lock      <= 1'b0;
            run       <= '0;
            pend      <= 1'b0;
            win_valid <= 1'b0;
          end else begin
            pend_n <= pend_n + 1'b1;
          end
        end
      end
    end
endmodule
