`timescale 1ps/1fs
// zq_lockdet_cosim: zq_lockdet alone, for ngspice's d_cosim (Icarus, "ivlng"),
// so an analog bench can put the logic's exact lock rule behind the
// transistor zq_lockwin:
//   iverilog -g2012 -o lockdet.vvp tb/zq_lockdet_cosim.sv rtl/zq_lockdet.sv
//   .model dut d_cosim(simulation="ivlng" sim_args=["lockdet.vvp"])
// Inputs through adc_bridge, lock through dac_bridge.  lock = 1 at the rising
// edge of refclk that follows the 32nd falling-edge sample of inwin = 1 in a
// row; it holds (the loss-of-lock checks need fb's count and are off here,
// mon_en = 0); rst_n = 0 clears it.
module zq_lockdet_cosim (
  input  logic refclk,
  input  logic rst_n,
  input  logic inwin,
  output logic lock
);
  logic lol_unused;
  zq_lockdet u_ld (
    .refclk(refclk), .rst_n(rst_n), .inwin(inwin), .arm(1'b1), .mon_en(1'b0),
    .fb_bin(12'd0), .lock(lock), .lol(lol_unused));
endmodule
