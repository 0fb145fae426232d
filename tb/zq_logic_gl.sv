`timescale 1ps/1fs
// zq_logic_gl: the gate-level netlist of the logic (the flow's routed
// 6_final.v, its module renamed zq_logic_gates by benches/logic.py --gates)
// in the place of rtl/zq_logic.sv, for the reset test and the self-checking
// bench unchanged.  The ports are zq_logic's.
//
// The self-checking bench also reads a few signals inside the RTL
// (dut.u_bs.*, dut.u_iq.*, dut.u_ld.lol, dut.lol_set, dut.seq_state).  On
// gates they are given here from the netlist's own registers, which keep
// their RTL names (yosys names each flop after its register): a register's
// value is the inverse of its flop's QN (DFFASRHQNx1 has QN only; the
// netlist takes Q through an inverter).  Nothing is simulated twice.
//   u_bs.busy, u_bs.done, u_bs.step, u_bs.t, u_iq.busy, u_iq.fail,
//   u_iq.pass, u_iq.srch, u_iq.bitn, u_iq.t, u_ld.lol, lol_set, seq_state:
//       the registers of those names.
//   u_bs.start (a combinational pulse of the sequencer in RTL, counted by
//       the bench as band searches started): not a net of the netlist.  It
//       is taken from zq_bandsearch's registers instead: a start sets busy
//       and clears step and t, and t leaves 0 at the next edge, so
//       busy = 1, step = 0, t = 0 holds for exactly the one ref cycle after
//       each start.  The count is the same; the time stamps the bench prints
//       from it (band search start) read one ref cycle later than in RTL.
//   u_bs.last, u_bs.c_sat, u_iq.c1 (combinational, only printed) are not in
//       the netlist: they read x, and u_iq.STEP is 0, so the bench's print
//       of the band search's last two counts reads -1 and its prints of each
//       I/Q pass's code are off.  No check reads them.
module zq_logic (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic [1:0] rate,
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       ready,
  output logic       bias_en,
  output logic       kick,
  output logic [3:0] band,
  output logic [1:0] div_sel,
  output logic       hold,
  output logic       hold_trk,
  output logic       cp_en,
  output logic       div_rstb,
  output logic       cancel_en,
  output logic [5:0] vga_gain,
  output logic [5:0] dt_i,
  output logic [4:0] sk_i,
  output logic [5:0] dt_q,
  output logic [4:0] sk_q,
  output logic       det_sel,
  output logic       det_swap,
  output logic       cmp_clk,
  output logic       cmp_swap,
  input  logic       fb,
  input  logic       inwin,
  input  logic       trk_hi,
  input  logic       trk_lo,
  input  logic       cmp_quad,
  input  logic       cmp_duty
);
  zq_logic_gates g (.*);

  // ---- the registers the bench reads, from their flops' QN
  wire       lol_set = ~g.\u_seq.lol_set$_DFF_PN0_ .QN;
  wire [3:0] seq_state = ~{g.\u_seq.state[3]$_DFF_PN0_ .QN, g.\u_seq.state[2]$_DFF_PN0_ .QN,
                           g.\u_seq.state[1]$_DFF_PN0_ .QN, g.\u_seq.state[0]$_DFF_PN0_ .QN};

  zq_logic_gl_bs u_bs (
    .busy_qn(g.\u_bs.busy$_DFF_PN0_ .QN),
    .done_qn(g.\u_bs.done$_DFF_PN0_ .QN),
    .step_qn({g.\u_bs.step[2]$_DFFE_PN0P_ .QN, g.\u_bs.step[1]$_DFFE_PN0P_ .QN,
              g.\u_bs.step[0]$_DFFE_PN0P_ .QN}),
    .t_qn({g.\u_bs.t[6]$_DFFE_PN0P_ .QN, g.\u_bs.t[5]$_DFFE_PN0P_ .QN,
           g.\u_bs.t[4]$_DFFE_PN0P_ .QN, g.\u_bs.t[3]$_DFFE_PN0P_ .QN,
           g.\u_bs.t[2]$_DFFE_PN0P_ .QN, g.\u_bs.t[1]$_DFFE_PN0P_ .QN,
           g.\u_bs.t[0]$_DFFE_PN0P_ .QN}));

  zq_logic_gl_iq u_iq (
    .busy_qn(g.\u_iq.busy$_DFF_PN0_ .QN),
    .fail_qn(g.\u_iq.fail$_DFFE_PN0P_ .QN),
    .pass_qn(g.\u_iq.pass$_DFFE_PN0P_ .QN),
    .srch_qn({g.\u_iq.srch[1]$_DFFE_PN0P_ .QN, g.\u_iq.srch[0]$_DFFE_PN0P_ .QN}),
    .bitn_qn({g.\u_iq.bitn[2]$_DFFE_PN1P_ .QN, g.\u_iq.bitn[1]$_DFFE_PN0P_ .QN,
              g.\u_iq.bitn[0]$_DFFE_PN1P_ .QN}),
    .t_qn({g.\u_iq.t[5]$_DFFE_PN0P_ .QN, g.\u_iq.t[4]$_DFFE_PN0P_ .QN,
           g.\u_iq.t[3]$_DFFE_PN0P_ .QN, g.\u_iq.t[2]$_DFFE_PN0P_ .QN,
           g.\u_iq.t[1]$_DFFE_PN0P_ .QN, g.\u_iq.t[0]$_DFFE_PN0P_ .QN}));

  zq_logic_gl_ld u_ld (.lol_qn(g.\u_ld.lol$_DFF_PN0_ .QN));
endmodule

// zq_bandsearch's registers as the bench reads them
module zq_logic_gl_bs (
  input logic       busy_qn,
  input logic       done_qn,
  input logic [2:0] step_qn,
  input logic [6:0] t_qn
);
  wire       busy = ~busy_qn;
  wire       done = ~done_qn;
  wire [2:0] step = ~step_qn;
  wire [6:0] t    = ~t_qn;
  wire       start = busy && step == 3'd0 && t == 7'd0;   // the cycle after a start
  wire       last = 1'bx;                                  // not in the netlist
  wire [7:0] c_sat = 8'bx;                                 // not in the netlist
endmodule

// zq_iqcal's registers as the bench reads them
module zq_logic_gl_iq (
  input logic       busy_qn,
  input logic       fail_qn,
  input logic       pass_qn,
  input logic [1:0] srch_qn,
  input logic [2:0] bitn_qn,
  input logic [5:0] t_qn
);
  localparam int STEP = 0;                                 // pass prints off (see above)
  wire       busy = ~busy_qn;
  wire       fail = ~fail_qn;
  wire       pass = ~pass_qn;
  wire [1:0] srch = ~srch_qn;
  wire [2:0] bitn = ~bitn_qn;
  wire [5:0] t    = ~t_qn;
  wire [6:0] c1   = 7'bx;                                  // not in the netlist
endmodule

// zq_lockdet's loss-of-lock register
module zq_logic_gl_ld (input logic lol_qn);
  wire lol = ~lol_qn;
endmodule
