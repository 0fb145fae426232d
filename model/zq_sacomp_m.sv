`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_sacomp_m: the StrongARM comparator with input swap and SR latch.
//
//   at clk's rising edge: q = ((swap ? -x : x) + v_os > 0)
// swap exchanges the inputs ahead of the pair, so the offset v_os (a knob)
// keeps its sign while the signal's changes. stuck = 0 or 1 holds q there
// (-1: not stuck). The measured resolution (sacomp_res: +-0.5 mV decided
// right) is below every detector step, so no dead band is modelled.
module zq_sacomp_m (
  input  logic   clk,
  input  logic   swap,
  input  real    x,
  input  real    v_os,
  input  integer stuck,
  output logic   q
);
  logic q_dec;
  initial q_dec = 1'b0;
  always @(posedge clk) q_dec = ((swap ? -x : x) + v_os > 0.0);
  assign q = (stuck == 0) ? 1'b0 : (stuck == 1) ? 1'b1 : q_dec;
endmodule
