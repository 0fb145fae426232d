* zq_core: the whole transistor IP of zapquadclock (a parent: decks include
* it after the leaf cells, zq_ring and zq_rdelay, and the kit receiver).
*
* Loop: ref -> zq_pfd -> zq_cp (dummy branch held by zq_cpamp) -> zq_lpf
* (vctrl) -> zq_ring (vc) ; slow tracking zq_trk -> vtrk of ring, replica and
* delay cells ; ring stage 3 -> divider buffer cell -> zq_div2 -> zq_div789
* -> fb.  zq_lockwin reads the PFD pulses.
* Discriminator: ring stage 1 -> zq_rdelay (unit tap buffer, 2 cells k=4)
* -> zq_mixer (tap on LO, delayed tap on RF) -> zq_tia with zq_oscan ->
* zq_vga -> vcan of the I and Q delay cells.
* Outputs: stage 0 -> I buffer cell -> I delay cell -> zq_iqbuf -> ck_i/ck_ib ;
* stage 2 -> Q buffer cell -> Q delay cell -> zq_iqbuf -> ck_q/ck_qb ; each
* drives one INVx8_ASAP7_75t_L
* through 20 fF (the PHY's receivers).  zq_xorpd and zq_dutydet read the
* outputs; two zq_sacomp give cmp_quad and cmp_duty to the logic.
* Every ring stage drives exactly one m=1 zq_dcell input (I buffer, tap
* buffer, Q buffer, divider buffer), so the four stage loads are nearly equal:
* what each of those cells drives moves the ring by up to 0.5 % (the tap
* buffer's k=4 cell and mixer most; docs/notes/osc-deck-core-loads.md), and
* the osc bench's deck has stage 1's load as here.
*
* Ports: supplies; ref; the logic-to-core signals of the architecture, with
* hold split into hold (filter, band search) and hold_trk (tracking, released
* only after lock: a case of the second plan review); core-to-logic signals.
.subckt zq_core vdd vddring vss ref
+ bias_en kick b0 b1 b2 b3 s0 s1 hold hold_trk cp_en div_rstb cancel_en
+ g0 g1 g2 g3 g4 g5
+ dti0 dti1 dti2 dti3 dti4 dti5 ski0 ski1 ski2 ski3 ski4
+ dtq0 dtq1 dtq2 dtq3 dtq4 dtq5 skq0 skq1 skq2 skq3 skq4
+ det_sel det_swap cmp_clk cmp_swap
+ ck_i ck_ib ck_q ck_qb fb inwin trk_hi trk_lo cmp_quad cmp_duty

* vmid = vdd/2: a divider (the ratio does not spread with rfac), the rest
* level of vctrl and vtrk in hold (zq_lpf, zq_trk).  0.5 kohm: in hold it
* carries zq_trk's 40 pF; with 2 kohm it settled with 80 ns and moved the
* ring by 0.9 % in the loop run (docs/notes/core-vmid-settling.md); 0.35 mA
Rm1 vdd vmid {1k*rfac}
Rm2 vmid vss {1k*rfac}
Cm vmid vss {1p*cfac}
* vcan0, the rest level of every vcan leg (ring, divider buffer, replica, and
* the VGA's reference, so the I/Q cells match the ring's stages when
* cancellation is off): the bias unit's gate nb filtered below 1 MHz, Rv
* shorted in hold, and buffered (zq_vcref; review R3, T1): zq_oscan's
* references hang on it
Xvcr nb hold vcan0 vss vdd zq_vcref

Xbias vdd vss bias_en nb pb zq_bias
Xpfd vdd vss ref fb up upb dn dnb zq_pfd
Xlw vdd vss up dn inwin zq_lockwin
Xcp vdd vss up upb dn dnb vctrl dum cp_en nb pb zq_cp
Xcpa vdd vss vctrl dum nb zq_cpamp
Xlpf vctrl vctrl_f vmid hold vss zq_lpf
Xtrk vdd vss vctrl vmid hold_trk vtrk nb trk_hi trk_lo zq_trk

* the ring on its own rail
Xring vddring vss vctrl vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring

* divider path: buffer cell (the stage-3 load) -> /2 -> /7,8,9
Xdbuf vdd vss p3 n3 dbp dbn vctrl_f vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xdiv2 vdd vss dbp div_rstb d2q d2qb zq_div2
Xdiv789 vdd vss d2q div_rstb s0 s1 fb zq_div789

* discriminator and cancellation path (quiet rail); zq_rdelay is a unit tap
* buffer and two zq_dcell with k=4; zq_oscan's delay loop sets vrep against
* vcan0 (review T1)
Xrd vdd vss p1 n1 tapp tapn rdp rdn vctrl_f vtrk vcan0 vrep b0 b1 b2 b3 zq_rdelay
Xmix tapp tapn rdp rdn tiap tian vss zq_mixer
Xtia vdd vss tiap tian top ton nb zq_tia
Xosc vdd vss top ton tiap tian nb vrep vcan0 zq_oscan
Xvga vdd vss top ton vcan vcan0 g0 g1 g2 g3 g4 g5 cancel_en nb dbp dbn zq_vga

* I and Q buffer cells (the stage 0 and stage 2 loads), at vcan0 like the
* divider buffer: a delay cell's input capacitance moves with its vcan, so
* the I and Q cells hung on the ring moved it by -82 kHz/mV of vcan at tt,
* a loop back through the discriminator that ran the path to a rail in the
* whole core (docs/notes/iq-cells-load-the-ring.md); behind a buffer,
* 0.2 kHz/mV (path.py's ring runs)
Xbfi vdd vss p0 n0 bip bin vctrl_f vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xbfq vdd vss p2 n2 bqp bqn vctrl_f vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
* I and Q delay cells, on vcan, and output buffers
Xdi vdd vss bip bin dip din vctrl_f vtrk vcan vss b0 b1 b2 b3 zq_dcell
Xdq vdd vss bqp bqn dqp dqn vctrl_f vtrk vcan vss b0 b1 b2 b3 zq_dcell
Xbi vdd vss dip din ck_i ck_ib dti0 dti1 dti2 dti3 dti4 dti5 ski0 ski1 ski2 ski3 ski4 zq_iqbuf
Xbq vdd vss dqp dqn ck_q ck_qb dtq0 dtq1 dtq2 dtq3 dtq4 dtq5 skq0 skq1 skq2 skq3 skq4 zq_iqbuf

* the PHY's receivers: one INVx8 through 20 fF on each output
Xri vss vdd ck_i ri INVx8_ASAP7_75t_L
Xrib vss vdd ck_ib rib INVx8_ASAP7_75t_L
Xrq vss vdd ck_q rq INVx8_ASAP7_75t_L
Xrqb vss vdd ck_qb rqb INVx8_ASAP7_75t_L
Cri ck_i vss 20f
Crib ck_ib vss 20f
Crq ck_q vss 20f
Crqb ck_qb vss 20f

* detectors and comparators
Xxor vdd vss ck_i ck_ib ck_q ck_qb det_sel det_swap xop xon zq_xorpd
Xdd vdd vss ck_i ck_ib det_swap ddp ddn zq_dutydet
Xcq vdd vss xop xon cmp_clk cmp_swap cmp_quad zq_sacomp
Xcd vdd vss ddp ddn cmp_clk cmp_swap cmp_duty zq_sacomp

* wire load on every local net
Cw_vmid vmid vss {cwire}
Cw_vcan0 vcan0 vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_dum dum vss {cwire}
Cw_vctrl_f vctrl_f vss {cwire}
Cw_vtrk vtrk vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_dbp dbp vss {cwire}
Cw_dbn dbn vss {cwire}
Cw_d2q d2q vss {cwire}
Cw_d2qb d2qb vss {cwire}
Cw_tapp tapp vss {cwire}
Cw_tapn tapn vss {cwire}
Cw_rdp rdp vss {cwire}
Cw_rdn rdn vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_tiap tiap vss {cwire}
Cw_tian tian vss {cwire}
Cw_top top vss {cwire}
Cw_ton ton vss {cwire}
Cw_vcan vcan vss {cwire}
Cw_bip bip vss {cwire}
Cw_bin bin vss {cwire}
Cw_bqp bqp vss {cwire}
Cw_bqn bqn vss {cwire}
Cw_dip dip vss {cwire}
Cw_din din vss {cwire}
Cw_dqp dqp vss {cwire}
Cw_dqn dqn vss {cwire}
Cw_ri ri vss {cwire}
Cw_rib rib vss {cwire}
Cw_rq rq vss {cwire}
Cw_rqb rqb vss {cwire}
Cw_xop xop vss {cwire}
Cw_xon xon vss {cwire}
Cw_ddp ddp vss {cwire}
Cw_ddn ddn vss {cwire}
.ends zq_core
