`timescale 1ps/1fs
// zq_regs: the register block, on the register port synchronous to ref.
// A write takes effect at the ref edge where reg_en = reg_we = 1; a read
// (reg_en = 1, reg_we = 0) returns reg_rdata from the next ref edge on
// (registered; it holds until the next read).  Unused bits read 0, writes to
// read-only fields and unused addresses are ignored.
//
//  addr  name      bits  field          access  reset
//  0x00  CTRL      0     start          rw      1   0 holds the sequence before band search
//                  1     cancel_off     rw      0   1 keeps cancellation off (cancel_en = 0)
//                  3:2   div_sel        rw      rate[1:0] (11 reads as 10)  00/01/10 = x14/x16/x18
//                  4     manual_band    rw      0   1: no band search, band = BAND's written value
//                  5     trim_ovr       rw      0   1: trim codes from the TRIM registers, no I/Q correction
//                        A CTRL write whose div_sel or manual_band differs from
//                        the current value clears lock and ready and restarts
//                        the sequence from band search (also during a search).
//  0x01  BAND      3:0   band           r: band applied to the core (reset 8)
//                                       w: manual band (reset 8); with manual_band = 1 a
//                                          write restarts from band search
//  0x02  STATUS    0     locked         r   lock output
//                  1     lol            r/w1c  loss of lock seen (sticky)
//                  2     band_done      r   band search (or manual band) done in this run
//                  3     cal_done       r   I/Q correction finished in this run
//                  4     cal_fail       r   the last I/Q correction ended at a code's end
//                  5     osc_fail       r/w1c  no fb edges after the second kick (sticky)
//                  6     ref_lost       r/w1c  the watchdog saw ref stop (sticky)
//                  7     ready          r   ready output
//  0x03  TRIM_DT_I 5:0   r: dt_i applied; w: override value (reset 32)
//  0x04  TRIM_SK_I 4:0   r: sk_i applied; w: override value (reset 16)
//  0x05  TRIM_DT_Q 5:0   r: dt_q applied; w: override value (reset 32)
//  0x06  TRIM_SK_Q 4:0   r: sk_q applied; w: override value (reset 16)
//  0x07  SEQ       3:0   r: sequencer state (zq_seq)
//  0x10 to 0x1F  VGA_TABLE[0..15]  5:0  rw  vga_gain for band 0..15 (reset 32)
module zq_regs (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic [1:0] rate,
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  // control
  output logic       start,
  output logic       cancel_off,
  output logic [1:0] div_sel,
  output logic       manual_band,
  output logic       trim_ovr,
  output logic [3:0] band_man,
  output logic [5:0] ovr_dt_i,
  output logic [4:0] ovr_sk_i,
  output logic [5:0] ovr_dt_q,
  output logic [4:0] ovr_sk_q,
  output logic       restart,       // one-cycle pulse: restart from band search
  // VGA table lookup
  input  logic [3:0] band,
  output logic [5:0] vga_gain,
  // status
  input  logic       locked,
  input  logic       band_done,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       ready,
  input  logic       lol_set,
  input  logic       osc_fail_set,
  input  logic       ref_lost_set,
  input  logic [5:0] dt_i,
  input  logic [4:0] sk_i,
  input  logic [5:0] dt_q,
  input  logic [4:0] sk_q,
  input  logic [3:0] seq_state
);
  logic [5:0] vga_tab [16];
  logic       lol_st, osc_st, lost_st, loaded;
  logic [1:0] div_q, rate_fix, wdiv;
  logic       wr, rd;

  assign wr       = reg_en && reg_we;
  assign rd       = reg_en && !reg_we;
  assign rate_fix = (rate == 2'b11) ? 2'b10 : rate;
  assign wdiv     = (reg_wdata[3:2] == 2'b11) ? 2'b10 : reg_wdata[3:2];
  // until the first ref edge after reset div_sel is the straps themselves
  assign div_sel  = loaded ? div_q : rate_fix;
  assign vga_gain = vga_tab[band];

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      start       <= 1'b1;
      cancel_off  <= 1'b0;
      div_q       <= 2'b00;
      loaded      <= 1'b0;
      manual_band <= 1'b0;
      trim_ovr    <= 1'b0;
      band_man    <= 4'd8;
      ovr_dt_i    <= 6'd32;
      ovr_sk_i    <= 5'd16;
      ovr_dt_q    <= 6'd32;
      ovr_sk_q    <= 5'd16;
      restart     <= 1'b0;
      lol_st      <= 1'b0;
      osc_st      <= 1'b0;
      lost_st     <= 1'b0;
      reg_rdata   <= 8'h00;
      for (int i = 0; i < 16; i++) vga_tab[i] <= 6'd32;
    end else begin
      restart <= 1'b0;
      if (!loaded) begin
        div_q  <= rate_fix;
        loaded <= 1'b1;
      end
      // sticky status: set wins over a simultaneous clear
      if (wr && reg_addr == 5'h02) begin
        if (reg_wdata[1]) lol_st  <= 1'b0;
        if (reg_wdata[5]) osc_st  <= 1'b0;
        if (reg_wdata[6]) lost_st <= 1'b0;
      end
      if (lol_set)      lol_st  <= 1'b1;
      if (osc_fail_set) osc_st  <= 1'b1;
      if (ref_lost_set) lost_st <= 1'b1;
      if (wr) begin
        case (reg_addr)
          5'h00: begin
            start       <= reg_wdata[0];
            cancel_off  <= reg_wdata[1];
            div_q       <= wdiv;
            loaded      <= 1'b1;
            manual_band <= reg_wdata[4];
            trim_ovr    <= reg_wdata[5];
            restart     <= (wdiv != div_sel) || (reg_wdata[4] != manual_band);
          end
          5'h01: begin
            band_man <= reg_wdata[3:0];
            restart  <= manual_band;
          end
          5'h03: ovr_dt_i <= reg_wdata[5:0];
          5'h04: ovr_sk_i <= reg_wdata[4:0];
          5'h05: ovr_dt_q <= reg_wdata[5:0];
          5'h06: ovr_sk_q <= reg_wdata[4:0];
          default: if (reg_addr[4]) vga_tab[reg_addr[3:0]] <= reg_wdata[5:0];
        endcase
      end
      if (rd) begin
        case (reg_addr)
          5'h00: reg_rdata <= {2'b00, trim_ovr, manual_band, div_sel, cancel_off, start};
          5'h01: reg_rdata <= {4'h0, band};
          5'h02: reg_rdata <= {ready, lost_st, osc_st, cal_fail, cal_done, band_done, lol_st, locked};
          5'h03: reg_rdata <= {2'b00, dt_i};
          5'h04: reg_rdata <= {3'b000, sk_i};
          5'h05: reg_rdata <= {2'b00, dt_q};
          5'h06: reg_rdata <= {3'b000, sk_q};
          5'h07: reg_rdata <= {4'h0, seq_state};
          default: reg_rdata <= reg_addr[4] ? {2'b00, vga_tab[reg_addr[3:0]]} : 8'h00;
        endcase
      end
    end
endmodule
