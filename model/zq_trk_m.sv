`timescale 1ps/1fs
`include "zq_params.svh"   // the fitted set (guarded: defined once)
// zq_trk_m: the slow tracking integrator (zq_trk).
//
//   dvtrk/dt = omega_u (vctrl - vmid - v_os),   omega_u = 2 pi f_u = Gm / Ct
//   vtrk limited to [v_min, v_max] (the output's measured range)
//   hold_trk = 1: vtrk relaxes to vmid with the hold switch's time constant
//   hi = (vtrk > v_hi), lo = (vtrk < v_lo): the cell's flags at their
//   measured thresholds (or, for a cell without flags, 10 % of the range
//   from each end, the architecture's rule; benches/model.py says which).
module zq_trk_m import zq_params::*; #(
  parameter real DT_PS = 10.0
) (
  input  logic tick,
  input  logic hold_trk,
  input  real  vctrl,
  output real  vtrk,
  output logic hi,
  output logic lo
);
  real dt, a_hold, w_dt;
  logic primed;                                   // hi and lo set from vtrk once
  initial begin
    vtrk = P_VMID; hi = 1'b0; lo = 1'b0;
    dt = DT_PS * 1e-12;
    a_hold = $exp(-dt / P_TRK_TAU_HOLD);          // per step, held
    w_dt = 2.0 * 3.14159265358979 * P_TRK_FU * dt; // omega_u dt
    primed = 1'b0;
  end

  // held at vmid, nothing moves (vmid + 0 a_hold is vmid): the tick is skipped
  always @(tick) if (!(primed && hold_trk === 1'b1 && vtrk == P_VMID)) begin
    primed = 1'b1;
    if (hold_trk)
      vtrk = P_VMID + (vtrk - P_VMID) * a_hold;
    else
      vtrk = vtrk + w_dt * (vctrl - P_VMID - P_TRK_VOS);
    if (vtrk > P_TRK_VMAX) vtrk = P_TRK_VMAX;
    if (vtrk < P_TRK_VMIN) vtrk = P_TRK_VMIN;
    hi = (vtrk > P_TRK_HI);
    lo = (vtrk < P_TRK_LO);
  end
endmodule
