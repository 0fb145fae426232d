`timescale 1ps/1fs
// zq_bandsearch: picks the ring's band (architecture, "IP ports and logic
// interface"; design review DR-1).  Band 0 is the fastest band, band 15 the
// slowest; the target is fb at ref's frequency, i.e. W fb edges in W ref
// cycles.  vctrl and vtrk are held at vmid by the sequencer meanwhile.
// Each step: the band is applied, SETTLE = 16 ref cycles pass, then fb's
// edges are counted over W ref cycles (fb_bin's difference, modulo 2^12).
//   steps 0, 1: successive approximation of band[3], band[2], W = 32
//   steps 2, 3: band[1], band[0], W = 64
//   A trial band t = r | bit is kept (r = t) when its count is >= W, i.e. the
//   ring is at least as fast as the target there: r ends as the slowest band
//   still fast enough.
//   step 4: the two bracketing bands are t0 and its neighbour, where t0 is the
//   band of step 3 (already counted over 64): t0 + 1 when t0 was fast enough,
//   else t0 - 1.  The neighbour is counted over 64; of the pair (faster F,
//   slower S) F is kept when cF - 64 <= 64 - cS, i.e. cF + cS <= 128 (the
//   nearer by counts, a tie to the faster band).  The same sum rule also picks
//   the nearer band when a coarse decision at one count from the limit left
//   both bands of the pair on one side of the target.  t0 = 15 fast enough
//   ends the search at 15 without step 4.
// Length: 2 x (16 + 32) + 3 x (16 + 64) = 336 ref cycles (1.344 us), from
// the cycle after start to done.
// abort stops a search at once (a restart of the sequence); band keeps the
// band applied last.
module zq_bandsearch #(
  parameter int W_FB   = 12,
  parameter int SETTLE = 16,
  parameter int NC     = 32,   // coarse window
  parameter int NF     = 64    // fine window
) (
  input  logic            refclk,
  input  logic            rst_n,
  input  logic            start,    // one-cycle pulse: begin a search
  input  logic            abort,
  input  logic [W_FB-1:0] fb_bin,
  output logic [3:0]      band,     // the band applied to the core
  output logic            busy,
  output logic            done      // one-cycle pulse: band holds the result
);
  logic [2:0]      step;            // 0..4
  logic [6:0]      t;               // cycle within a step
  logic [3:0]      r;               // result so far
  logic [W_FB-1:0] mark, cnt;
  logic [7:0]      c_t0;            // count of t0 over 64 (saturated at 255)
  logic            t0_fast;         // t0 counted >= 64
  logic [6:0]      win;

  assign win = (step < 3'd2) ? 7'(NC) : 7'(NF);
  assign cnt = fb_bin - mark;

  logic [7:0] c_sat;
  assign c_sat = (cnt > W_FB'(255)) ? 8'd255 : cnt[7:0];

  logic       last;                 // end of the counting window
  assign last = (t == 7'(SETTLE - 1) + win);

  logic       fast;
  assign fast = ({1'b0, c_sat} >= {2'b0, win});

  // step 4: F (faster, lower index) and S (slower) counts
  logic [8:0] sum;
  assign sum = {1'b0, c_t0} + {1'b0, c_sat};

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      band    <= 4'd8;
      busy    <= 1'b0;
      done    <= 1'b0;
      step    <= '0;
      t       <= '0;
      r       <= '0;
      mark    <= '0;
      c_t0    <= '0;
      t0_fast <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        busy <= 1'b0;
      end else if (start) begin
        busy <= 1'b1;
        step <= '0;
        t    <= '0;
        r    <= '0;
        band <= 4'd8;               // trial of band[3]
      end else if (busy) begin
        t <= t + 1'b1;
        if (t == 7'(SETTLE - 1)) mark <= fb_bin;
        if (last) begin
          t <= '0;
          case (step)
            3'd0, 3'd1, 3'd2: begin
              // keep the bit when fast enough; next trial adds the next bit
              r    <= fast ? band : r;
              band <= (fast ? band : r) | (4'd8 >> (step + 3'd1));
              step <= step + 1'b1;
            end
            3'd3: begin
              c_t0    <= c_sat;
              t0_fast <= fast;
              if (fast && band == 4'd15) begin
                busy <= 1'b0;       // even the slowest band is fast enough
                done <= 1'b1;
              end else begin
                band <= fast ? band + 1'b1 : band - 1'b1;
                step <= 3'd4;
              end
            end
            default: begin
              // the pair: t0 and this band; F is the lower index
              busy <= 1'b0;
              done <= 1'b1;
              if (t0_fast) band <= (sum <= 9'd128) ? band - 1'b1 : band;  // F = t0, S = band
              else         band <= (sum <= 9'd128) ? band : band + 1'b1;  // F = band, S = t0
            end
          endcase
        end
      end
    end
endmodule
