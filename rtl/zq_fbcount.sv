`timescale 1ps/1fs
// zq_fbcount: counts fb's rising edges and reads the count across into the
// ref domain.
//  - A binary counter clocked by fb, with a Gray copy in its own register:
//    consecutive Gray values differ in one bit, so a sample taken while the
//    count changes is either the old or the new count, never a mix.
//  - Two-flop synchroniser clocked on ref's FALLING edge.  In lock fb's rising
//    edges sit within picoseconds of ref's rising edges (design review DR-3),
//    so at ref's falling edge the count has been still for half a period: the
//    sample is exact and does not dither by one count, which the cycle-slip
//    check of zq_lockdet relies on.
//  - Gray to binary, registered on ref's rising edge: fb_bin, the count of fb
//    edges modulo 2^W as seen in the ref domain (latency 1.5 to 2.5 ref
//    cycles, the same for every sample).  Users take differences modulo 2^W.
// fb's own reset (rst_fb_n) holds the counter at 0 while fb does not run, so
// every output is known before the ring starts.
module zq_fbcount #(
  parameter int W = 12      // 2^W > 2 x 2048: a 2048-cycle window never wraps
) (
  input  logic         fb,          // divider output, a clock
  input  logic         rst_fb_n,    // reset synchronised to fb (zq_rstsync)
  input  logic         refclk,
  input  logic         rst_ref_n,   // reset synchronised to ref
  output logic [W-1:0] fb_bin       // fb edges modulo 2^W, ref domain
);
  logic [W-1:0] bin_q, gray_q, s1, s2, nxt;

  assign nxt = bin_q + 1'b1;

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      bin_q  <= '0;
      gray_q <= '0;
    end else begin
      bin_q  <= nxt;
      gray_q <= nxt ^ (nxt >> 1);
    end

  always_ff @(negedge refclk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      s1 <= '0;
      s2 <= '0;
    end else begin
      s1 <= gray_q;   // first flop of the synchroniser
      s2 <= s1;       // second flop
    end

  function automatic logic [W-1:0] gray2bin(input logic [W-1:0] g);
    logic [W-1:0] b;
    b[W-1] = g[W-1];
    for (int i = W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  always_ff @(posedge refclk or negedge rst_ref_n)
    if (!rst_ref_n) fb_bin <= '0;
    else            fb_bin <= gray2bin(s2);
endmodule
