# zq_logic.sdc: constraints of the logic (rtl/, top zq_logic) for the asap7
# flow.  Units are the platform's Liberty units: ps and fF.  The same file
# serves synthesis, every repair step, and the bench's timing of the routed
# result (flow/report.tcl, slow and fast corner each in its own session).

# ---- clocks ---------------------------------------------------------------
# ref: the 250 MHz reference (architecture, "IP ports and logic interface")
create_clock -name ref -period 4000 [get_ports refclk]
# fb: the divider's output, the ring's frequency over N.  Its highest is the
# ring's highest (band 0 at ff, about 7.15 GHz) over 14, about 510 MHz:
# 1960 ps covers it
create_clock -name fb -period 1960 [get_ports fb]
# jitter and a small margin on every edge: 20 ps setup, 10 ps hold
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# ---- ports -----------------------------------------------------------------
set_input_transition 20 [all_inputs]
set_load 4 [all_outputs]

# the register port and the rate straps, synchronous to ref: the host
# launches on ref's rising edge and takes 40 % of the period; it holds its
# data for no time at all after the edge (-min 0)
set reg_in [get_ports {reg_en reg_we reg_addr[*] reg_wdata[*] rate[*]}]
set_input_delay -clock ref -max 1600 $reg_in
set_input_delay -clock ref -min 0 $reg_in
# reg_rdata is read by the host on ref's next rising edge, 40 % of the
# period after it leaves here; lock and ready and the core's controls are
# levels from ref-domain registers, given the same budget
set ref_out [all_outputs]
set_output_delay -clock ref -max 1600 $ref_out
set_output_delay -clock ref -min 0 $ref_out

# ---- crossings (exceptions) --------------------------------------------------
# ref and fb are asynchronous.  What crosses: fb's Gray count into the ref
# domain (zq_fbcount), ref's Gray count into the fb domain and lost_fb and
# its acknowledgement both ways (zq_watchdog), lost_fb through gates to lock,
# ready, cp_en, hold and hold_trk (zq_logic).  Each crossing keeps a bound:
# at most one fb period from launch to the synchroniser, so that a Gray
# sample sees at most one bit moving; no hold check across.
set_max_delay 1960 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_max_delay 1960 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]

# asynchronous inputs (exceptions): rst_n (asserted asynchronously, released
# through zq_rstsync's two flops), inwin, trk_hi, trk_lo, cmp_quad and
# cmp_duty from the core (into synchronisers, inwin on ref's falling edge).
# They keep the same bound from the port to their first flop; no hold check.
# The timer starts no path at a port without an input delay, so each gets
# one against ref (0, the bound's origin); the bound replaces the check.
set async_in [get_ports {rst_n inwin trk_hi trk_lo cmp_quad cmp_duty}]
set_input_delay -clock ref 0 $async_in
set_max_delay 1960 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# ---- derates ---------------------------------------------------------------
# 5 % on cells and nets, early and late, at the slow and the fast corner
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05
