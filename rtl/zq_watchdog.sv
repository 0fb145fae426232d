`timescale 1ps/1fs
// zq_watchdog: sees ref stop, with a clock that keeps running (fb).
// ref side: a 4-bit Gray counter advances every ref cycle.  fb side: the
// counter through a two-flop synchroniser; while ref runs the sample changes
// at least every other fb cycle (fb is at most about 2 x ref: 7.15 GHz / 14 =
// 0.51 GHz in band 0 at ff), and a 4-bit count cannot wrap between two fb
// edges unless fb is 16 x slower than ref.  TMO fb cycles with no change:
// lost_fb = 1 (8 fb cycles, 32 ns at 250 MHz, 53 ns at the slowest fb of
// 150 MHz; with the synchroniser ref's loss is flagged within 100 ns).
// lost_fb goes straight (asynchronously) to the gates in zq_logic that clear
// lock and ready, switch the pump off and assert hold and hold_trk: with ref
// stopped no ref-clocked flop can do it.
// Return: ref's domain reads lost_fb through two flops (lost_r); lost_r is
// the sequencer's ref_lost and is sent back as the acknowledgement.  fb's
// domain clears lost_fb once ref runs again and the acknowledgement has
// arrived, so the ref side has always seen the event before the flag drops.
module zq_watchdog #(
  parameter int TMO = 8     // fb cycles without a ref count change
) (
  input  logic refclk,
  input  logic rst_ref_n,
  input  logic fb,
  input  logic rst_fb_n,
  output logic lost_fb,     // fb domain, used asynchronously in zq_logic
  output logic lost_r       // ref domain (synchronised), also the acknowledgement
);
  // ref side
  logic [3:0] rbin, rgray;
  logic       l1;
  always_ff @(posedge refclk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      rbin   <= '0;
      rgray  <= '0;
      l1     <= 1'b0;
      lost_r <= 1'b0;
    end else begin
      rbin   <= rbin + 1'b1;
      rgray  <= (rbin + 1'b1) ^ ((rbin + 1'b1) >> 1);
      l1     <= lost_fb;      // synchroniser, first flop
      lost_r <= l1;           // second flop
    end

  // fb side
  logic [3:0] g1, g2, g3;
  logic [$clog2(TMO + 1)-1:0] tmo;
  logic a1, ack_fb, tmo_hit;
  assign tmo_hit = (tmo == ($bits(tmo))'(TMO));

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      g1      <= '0;
      g2      <= '0;
      g3      <= '0;
      tmo     <= '0;
      a1      <= 1'b0;
      ack_fb  <= 1'b0;
      lost_fb <= 1'b0;
    end else begin
      g1     <= rgray;        // synchroniser, first flop
      g2     <= g1;           // second flop
      g3     <= g2;           // previous sample
      a1     <= lost_r;       // acknowledgement synchroniser
      ack_fb <= a1;
      if (g2 != g3)      tmo <= '0;
      else if (!tmo_hit) tmo <= tmo + 1'b1;
      if (tmo_hit)                  lost_fb <= 1'b1;
      else if (lost_fb && ack_fb)   lost_fb <= 1'b0;
    end
endmodule
