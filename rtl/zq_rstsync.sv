`timescale 1ps/1fs
// zq_rstsync: reset synchroniser.  rst_n asserts the synchronised reset at
// once (asynchronously); its release reaches rst_sync_n on the second rising
// edge of clk after rst_n rises, so no flop of the domain sees a release
// close to its clock edge.  Used for ref (refclk) and for fb (zq_logic).
module zq_rstsync (
  input  logic clk,
  input  logic rst_n,       // asynchronous, active low
  output logic rst_sync_n   // asserted with rst_n, released synchronously to clk
);
  logic r1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, r1} <= 2'b00;
    else        {rst_sync_n, r1} <= {r1, 1'b1};
endmodule
