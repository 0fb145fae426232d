`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_lockwin_m: the lock window (zq_lockwin) behind the PFD.
//
//   inwin = 1 after a cycle whose phase error e = t_fb - t_ref lies within
//   [-w_neg, +w_pos], else 0; held until the next cycle completes.
// w_pos and w_neg are the cell's measured thresholds (both pulses within the
// reset pulse plus its window), from a PFD and lock window run at the corner.
module zq_lockwin_m import zq_params::*; (
  input  logic pair,        // toggles when a PFD cycle completes
  input  real  e_s,
  output logic inwin
);
  initial inwin = 1'b0;
  always @(pair) inwin = (e_s <= P_LW_POS_S) && (e_s >= -P_LW_NEG_S);
endmodule
