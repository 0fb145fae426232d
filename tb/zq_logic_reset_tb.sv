`timescale 1ps/1fs
// zq_logic_reset_tb: every output of zq_logic is known (no X, no Z) at every
// ref edge from the first one on: in reset, after its release, through a
// run with the core's inputs driven by simple stimulus (fb a 250 MHz clock
// with a phase offset, inwin and the comparators from a fixed-seed random
// sequence, trk_hi/trk_lo pulses), random register writes to every address
// (CTRL.start kept 1, div_sel kept legal), a second reset in mid-run and a
// ref stop of 1 us.  Any unknown output is a failure; the test prints
// "reset test: PASS" or "reset test: FAIL (n)" and ends with a non-zero exit
// on a failure.  Length by count: NCYC ref cycles, seed 1.
module zq_logic_reset_tb;
  localparam int  NCYC = 6000;
  localparam real TREF = 4000.0;     // ps, 250 MHz

  logic       refclk = 1'b0, rst_n = 1'b1;   // falls at 1 ps: a reset edge for every domain
  logic [1:0] rate = 2'b01;
  logic       reg_en = 1'b0, reg_we = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       fb = 1'b0, inwin = 1'b0, trk_hi = 1'b0, trk_lo = 1'b0;
  logic       cmp_quad = 1'b0, cmp_duty = 1'b0;
  wire  [7:0] reg_rdata;
  wire        lock, ready, bias_en, kick, hold, hold_trk, cp_en, div_rstb, cancel_en;
  wire  [3:0] band;
  wire  [1:0] div_sel;
  wire  [5:0] vga_gain, dt_i, dt_q;
  wire  [4:0] sk_i, sk_q;
  wire        det_sel, det_swap, cmp_clk, cmp_swap;

  zq_logic dut (.*);

  integer seed = 1, n_bad = 0, n_chk = 0, cyc = 0;
  logic   ref_run = 1'b1;

  always begin
    #(TREF / 2.0);
    if (ref_run) refclk = ~refclk;
  end
  // fb: 250 MHz from 30 ns on (the ring's start), edges half a period off ref's
  initial begin
    #(30000.0);
    forever begin #(TREF / 2.0 + 0.0) fb = ~fb; end
  end

  task automatic check(input string edge_name);
    n_chk++;
    if ($isunknown({reg_rdata, lock, ready, bias_en, kick, band, div_sel, hold, hold_trk,
                    cp_en, div_rstb, cancel_en, vga_gain, dt_i, sk_i, dt_q, sk_q,
                    det_sel, det_swap, cmp_clk, cmp_swap})) begin
      n_bad++;
      if (n_bad <= 10)
        $display("X/Z at %s edge, cycle %0d, t = %0.3f ns: rdata %b lock %b ready %b bias %b kick %b band %b div %b hold %b hold_trk %b cp %b rstb %b canc %b vga %b dt_i %b sk_i %b dt_q %b sk_q %b sel %b dswap %b cclk %b cswap %b",
                 edge_name, cyc, $realtime / 1000.0, reg_rdata, lock, ready, bias_en, kick, band,
                 div_sel, hold, hold_trk, cp_en, div_rstb, cancel_en, vga_gain, dt_i, sk_i, dt_q,
                 sk_q, det_sel, det_swap, cmp_clk, cmp_swap);
    end
  endtask

  always @(posedge refclk) begin #1; check("rising"); end
  always @(negedge refclk) begin #1; check("falling"); end

  // core inputs and register traffic, changed away from the edges
  always @(posedge refclk) begin
    cyc++;
    #(700.0);
    inwin    = ($urandom(seed) % 8) != 0;
    cmp_quad = $urandom(seed) % 2;
    cmp_duty = $urandom(seed) % 2;
    trk_hi   = ($urandom(seed) % 997) == 0;
    trk_lo   = ($urandom(seed) % 991) == 0;
    reg_en   = ($urandom(seed) % 4) == 0;
    reg_we   = reg_en && (($urandom(seed) % 8) == 0);
    reg_addr = $urandom(seed) % 32;
    reg_wdata = $urandom(seed) % 256;
    if (reg_we && reg_addr == 5'h00) begin
      reg_wdata[0]   = 1'b1;                 // start stays 1
      reg_wdata[3:2] = $urandom(seed) % 3;   // a legal div_sel
    end
  end

  initial #1 rst_n = 1'b0;

  initial begin
    if ($test$plusargs("vcd")) begin $dumpfile("reset_tb.vcd"); $dumpvars(0, zq_logic_reset_tb); end
    #(3.3 * TREF) rst_n = 1'b1;
    wait (cyc == 2500);
    #(1100.0) rst_n = 1'b0;                    // a second reset in mid-run
    #(3.0 * TREF) rst_n = 1'b1;
    wait (cyc == 4000);
    ref_run = 1'b0;                            // ref stopped for 1 us
    #(1000000.0) ref_run = 1'b1;
    wait (cyc == NCYC);
    if (n_chk < 2 * NCYC - 10) begin
      $display("reset test: FAIL (only %0d checks)", n_chk);
      $fatal(1, "reset test failed");
    end else if (n_bad != 0) begin
      $display("reset test: FAIL (%0d of %0d checks saw X or Z)", n_bad, n_chk);
      $fatal(1, "reset test failed");
    end else begin
      $display("reset test: PASS (%0d checks at ref edges, %0d cycles)", n_chk, cyc);
      $finish;
    end
  end
endmodule
