`timescale 1ps/1fs
// zq_iqcal: the I/Q correction after lock (architecture, "IP ports and logic
// interface"; design review DR-5, DR-6).  Three searches, in this order:
//   0: dt_i, duty of I to 50 %: zq_dutydet on I/Ib, comparator cmp_duty.
//      cmp_duty = 1 when I's duty is above 50 %; a larger dt code lengthens
//      the high time (zq_iqbuf), so 1 asks for a smaller code.
//   1: dt_q, until Q's rising and falling edges match I's: zq_xorpd with
//      det_sel = 1 (d_I - d_Q), comparator cmp_quad.  1 = Q's duty below I's:
//      a larger code.  This search runs on the difference r = dt_q - dt_i
//      (7 bits, -64..63 around dt_i's result): while r fits, dt_q = dt_i + r
//      with dt_i at its result; beyond dt_q's ends dt_q stays at its end and
//      dt_i moves the other way for the rest.  xorpd sees only D_I - D_Q, so
//      the pass's end point may lie up to 63 codes from dt_i: a comparator
//      offset of 40 mV is about 34 codes here (7 mV per % of duty, 0.17 % a
//      code at tt), more than dt_q's own half range
//      (docs/notes/iqcal-dtq-range.md).  The mean must give 0 <= dt_q <= 63.
//   2: sk_q, skew: det_sel = 0 (mean of rising- and falling-edge skew of Q
//      against I + T/4), cmp_quad.  1 = Q late; a larger sk code is later, so
//      1 asks for a smaller code.  sk_i stays at mid (16).
// Each search is a successive approximation (6 or 5 decisions), run once
// straight and once swapped, and keeps the mean of the two codes, rounded up
// (design review DR-6: a decision-by-decision swap leaves the offset, a mean
// of two whole searches removes it).  The swapped pass sets det_swap only:
// the detector's swap exchanges its inputs, ahead of both the detector's own
// offset and the comparator's, so the signal changes sign and neither offset
// does; the logic inverts the decision there, and both offsets enter the two
// passes with opposite signs.  Setting cmp_swap as well (the architecture's
// first plan) flips the signal back and leaves the comparator's offset in the
// mean: docs/notes/iqcal-swap-both.md.  cmp_swap stays 0.
// Each decision: the trial code is applied, SETTLE ref cycles pass (the
// detectors settle to 0.1 % in about 60 ns), cmp_clk is 1 for 2 cycles
// (zq_sacomp evaluates while clk = 1 and its latch holds q after), q goes
// through a two-flop synchroniser and is read 6 cycles after cmp_clk rises.
// A pass that ends at its range's end (0 or the top value) means the target
// lies outside the trim range or the comparator is stuck; so does a dt_q mean
// outside 0..63: cal_fail = 1, every code back at mid, done (ready still
// follows).  Length when every search passes:
// (6 + 7 + 5) x 2 x (SETTLE + 8) = 1440 ref cycles (5.76 us) at SETTLE = 32.
module zq_iqcal #(
  parameter int SETTLE = 32
) (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic       start,       // one-cycle pulse
  input  logic       abort,       // restart of the sequence: stop, codes kept
  input  logic       cmp_quad,    // asynchronous (latched comparator)
  input  logic       cmp_duty,
  output logic [5:0] dt_i,
  output logic [4:0] sk_i,
  output logic [5:0] dt_q,
  output logic [4:0] sk_q,
  output logic       det_sel,
  output logic       det_swap,
  output logic       cmp_swap,
  output logic       cmp_clk,
  output logic       busy,
  output logic       done,        // one-cycle pulse at the end
  output logic       fail         // the last correction ended at a range's end
);
  localparam int STEP = SETTLE + 8;
  localparam int TB   = $clog2(STEP);

  // comparator synchronisers
  logic q1, q2, d1, d2;
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) {q2, q1, d2, d1} <= '0;
    else        {q2, q1, d2, d1} <= {q1, cmp_quad, d1, cmp_duty};

  logic [1:0]    srch;            // 0 dt_i, 1 dt_q (as r = dt_q - dt_i), 2 sk_q
  logic          pass;            // 0 straight, 1 swapped
  logic [2:0]    bitn;            // bit under trial
  logic [6:0]    acc;             // bits decided so far in this pass
  logic [6:0]    c0;              // straight pass result
  logic [TB-1:0] t;
  logic [5:0]    dti_r, dtq_r;
  logic [4:0]    skq_r;

  logic [2:0] msb;
  logic [6:0] top, trial, c1;
  logic [7:0] mean;
  assign msb   = (srch == 2'd0) ? 3'd5 : (srch == 2'd1) ? 3'd6 : 3'd4;
  assign top   = (srch == 2'd0) ? 7'd63 : (srch == 2'd1) ? 7'd127 : 7'd31;
  assign trial = acc | (7'd1 << bitn);

  logic q_raw, q_eff, up;
  assign q_raw = (srch == 2'd0) ? d2 : q2;
  assign q_eff = q_raw ^ pass;                        // swapped pass: the sense inverts
  assign up    = (srch == 2'd1) ? q_eff : ~q_eff;     // 1: keep the bit (larger code)
  assign c1    = up ? trial : acc;                    // the pass's result after this decision
  assign mean  = ({1'b0, c0} + {1'b0, c1} + 8'd1) >> 1;

  // dt_q search: r = value - 64; dt_q = dt_i + r within 0..63, the rest on dt_i
  function automatic logic [11:0] rel_codes(input logic [6:0] v, input logic [5:0] base);
    logic signed [8:0] want, q, i;
    want = $signed({3'b000, base}) + $signed({2'b00, v}) - 9'sd64;   // dt_q wanted
    q = (want < 0) ? 9'sd0 : (want > 63) ? 9'sd63 : want;
    i = $signed({3'b000, base}) - (want - q);
    if (i < 0)  i = 9'sd0;
    if (i > 63) i = 9'sd63;
    return {q[5:0], i[5:0]};                                          // {dt_q, dt_i}
  endfunction

  logic [11:0] rel;
  logic signed [8:0] dtq_mean;
  assign rel      = rel_codes(trial, dti_r);
  assign dtq_mean = $signed({3'b000, dti_r}) + $signed({1'b0, mean}) - 9'sd64;

  logic end0, end1, bad;
  assign end0 = (c0 == 7'd0) || (c0 == top);
  assign end1 = (c1 == 7'd0) || (c1 == top);
  assign bad  = end0 || end1 || ((srch == 2'd1) && (dtq_mean < 0 || dtq_mean > 63));

  // outputs: the searched code shows its trial, the others their results
  logic [5:0] trial6;
  logic [4:0] trial5;
  assign trial6 = trial[5:0];
  assign trial5 = trial[4:0];
  always_comb begin
    dt_i = dti_r;
    dt_q = dtq_r;
    sk_q = skq_r;
    if (busy) begin
      case (srch)
        2'd0:    dt_i = trial6;
        2'd1:    {dt_q, dt_i} = rel;
        default: sk_q = trial5;
      endcase
    end
  end
  assign sk_i     = 5'd16;
  assign det_sel  = busy && (srch == 2'd1);
  assign det_swap = busy && pass;
  assign cmp_swap = 1'b0;                             // see the header

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      busy    <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
      cmp_clk <= 1'b0;
      srch    <= '0;
      pass    <= 1'b0;
      bitn    <= 3'd5;
      acc     <= '0;
      c0      <= '0;
      t       <= '0;
      dti_r   <= 6'd32;
      dtq_r   <= 6'd32;
      skq_r   <= 5'd16;
    end else begin
      done    <= 1'b0;
      cmp_clk <= busy && !abort && !start &&
                 (t == TB'(SETTLE - 1) || t == TB'(SETTLE));
      if (abort) begin
        busy <= 1'b0;
      end else if (start) begin
        busy  <= 1'b1;
        fail  <= 1'b0;
        srch  <= 2'd0;
        pass  <= 1'b0;
        bitn  <= 3'd5;
        acc   <= '0;
        t     <= '0;
        dti_r <= 6'd32;
        dtq_r <= 6'd32;
        skq_r <= 5'd16;
      end else if (busy) begin
        t <= t + 1'b1;
        if (t == TB'(STEP - 1)) begin
          t   <= '0;
          acc <= c1;
          if (bitn != 3'd0) begin
            bitn <= bitn - 1'b1;
          end else if (!pass) begin
            c0   <= c1;             // straight pass done: the swapped pass
            pass <= 1'b1;
            acc  <= '0;
            bitn <= msb;
          end else if (bad) begin
            // a pass at its range's end, or dt_q outside its code: every code at mid
            fail  <= 1'b1;
            busy  <= 1'b0;
            done  <= 1'b1;
            dti_r <= 6'd32;
            dtq_r <= 6'd32;
            skq_r <= 5'd16;
          end else begin
            case (srch)
              2'd0:    dti_r <= mean[5:0];
              2'd1:    dtq_r <= dtq_mean[5:0];
              default: skq_r <= mean[4:0];
            endcase
            pass <= 1'b0;
            acc  <= '0;
            if (srch == 2'd2) begin
              busy <= 1'b0;
              done <= 1'b1;
            end else begin
              srch <= srch + 1'b1;
              bitn <= (srch == 2'd0) ? 3'd6 : 3'd4;
            end
          end
        end
      end
    end
endmodule
