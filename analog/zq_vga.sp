* zq_vga: gain stage of the cancellation path (design review R6).
* vcan = vcan0 + G x (inp - inn) above 40 kHz.  G = gm x Rf, gm being the
* transconductance of a weak-inversion NMOS pair whose tail is steered from
* binary-weighted current units by the code (current steering).  The pair's
* current, folded to one side by a PMOS mirror, flows into the virtual
* ground s of a two-stage amplifier whose feedback resistor Rf sets its
* output vo; its other input is vcan0, taken only at a gate.  vcan follows
* vo through Co and rests at vcan0 through Ro (returned through a local RC,
* so vcan0, the ring's strongest leg, carries no signal current), so no DC
* offset (the VGA's own or the TIA's residual, each times G) reaches the
* delay cells; zq_oscan already removes the path's content below 1 MHz.
* Code: floating point, m = g4..g0, exponent g5: tail (6 + m)(1 + 5.5 g5)
* units, 6.5 x per exponent step, monotonic; between codes 24 and 40 G grows
* 2.76-2.86 x, more than the 2.15 x spread of the conversion (vdd/(R Cf))
* against the delay cell's ps/V over tt, ss, ff.  A Delta-Vgs reference
* sets the unit current to n VT ln 8 / Rp, so G = Rf/Rp x ln 8 x (unit
* ratio) follows neither VT nor the bias current.
* en = 0 takes the tail's gate bias away (no signal current) and shorts Rf;
* vcan = vcan0 exactly at DC.  Switching en steps vo by G x (offsets), which
* reaches vcan through Co and decays with Ro Co = 4 us.
* Figures (tt / ss / ff, nb from zq_bias, vcan0 = nb, benches/unit/vga_gain.sp):
* G at codes 0 / 32 / 34 / 40 / 63 = 1.71 / 10.4 / 13.7 / 23.0 / 53.3,
* 1.92 / 10.2 / 13.3 / 21.7 / 45.0, 1.74 / 10.7 / 14.1 / 23.8 / 56.2;
* every step positive (smallest 2.2 / 1.2 / 2.3 %); G per unit within
* -17 / -29 / -15 % of its code-32 value at the top codes (the pair's gm/Id);
* vo offset at code 34 -13 / -13 / -19 mV; linearity at code 40 over
* +-0.15 V 0.5 / 2.4 / 0.6 %; en = 0: vcan - vcan0 = 0.  Into the I/Q cells'
* vcan inputs (benches/unit/vga_ac.sp): -3 dB bandwidth at code 34
* 2.0 / 1.36 / 2.96 GHz, phase at 100 MHz -6.0 / -8.3 / -4.5 degrees at
* code 34 (-9.9 / -12.1 / -7.9 at code 0: the mirror's pole at low
* current), peaking 0.04 dB at most; the path's phase at 100 MHz
* against the ideal band-pass -10.9 / -14.8 / -8.5 degrees (code 32,
* benches/unit/canc_ac.sp; -10.0 / -13.8 with the first VGA).  Supply
* (with the reference's 50 uA) 122 / 119 / 145 uA at code 34, 180 / 175 /
* 215 uA at code 63.  Mismatch (mmsig = 15 mV, 24 copies with their own
* zq_bias, code 34, benches/unit/vga_mm.sp): G sigma 6.6 / 4.5 / 7.6 %
* (11.96 to 16.4 in all), vo offset sigma 48 / 46 / 50 mV, at most 120 mV.
* Unity path gain (benches/canc_gain.py --target 3.5 4.0 4.5, conversion x
* G at 100 MHz into the I/Q cells x the cell's ps/V; cells of the working
* tree at 19:15 UTC, 20 Dec: zq_dcell with the Npi loop leg, vcan0 = nb
* through zq_vcref): 4.0 GHz band code 33 / 39 / 26 at tt / ss / ff
* (conversion -1.43 / -0.95 / -2.18 mV/ps, cell -60 / -54 / -55 ps/V);
* 3.5 GHz bands 32 / 38 / 21, 4.5 GHz bands 35 / 44 / 30.  Room for the
* table in the 4.0 GHz band: the path gain at code 0 is 1/7.1 / 1/10.6 /
* 1/5.1 of unity, at code 63 4.4 / 2.2 / 6.4 x unity.
* Ports: vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb
.subckt zq_vga vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb
* input pair: inp drains into s directly, inn through the mirror, so that
* inp - inn > 0 pulls current out of s and raises vcan
Nia d1 inn t vss nmos_lvt L=40n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ 0.02-0.3 uA/fin from code 0 to 63 (tail 2.5-125 uA): weak inversion up to the unity codes keeps gm proportional to the code's current; L=40n x 192 fins for matching (its offset is multiplied by G); 384 fins put enough capacitance on s to cost 2 degrees at 100 MHz (docs/notes/zq_vga-phase-100mhz.md)
Nib s inp t vss nmos_lvt L=40n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ twin of Nia
Npa d1 d1 vdd vdd pmos_lvt L=160n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ mirror diode, 1-63 uA: 48 fins at L=160n keep d1 within 0.07 V of s (vcan0, 0.37 V) up to the top code at ss, so the mirror's output conductance cannot fold the gain back there (docs/notes/zq_vga-top-codes-fold.md); the large area keeps its mismatch, multiplied by G, small
Npb s d1 vdd vdd pmos_lvt L=160n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ mirror output into s
* tail: a floating-point code, mantissa m = g4..g0 (0..31) and exponent g5:
* tail = (6 + m) x (1 + 5.5 g5) units of about 0.34 uA at tt (2 fins at
* L=1280n on nbl): codes 0..31 give 6..37 units, codes 32..63 give 39..240
* (6.5 x per exponent step; G(32)/G(31) = 39/37 keeps it monotonic).
* Between codes 24 and 40 the gain grows 2.8 x (the law's 3.0 x less the
* pair's compression), more than the 2.15 x over which the path's other two
* factors spread over tt, ss and ff: unity falls inside 24..40 at every
* corner, with room both ways for the per-band table (benches/canc_gain.py).
* Bank A (gate nbv, on with en) carries the weights in 2-fin units, bank B
* (gate nbb, on with g5) 5.5 x as much in 11-fin units; leg i of both banks
* drains into u_i, switched onto t by g_i.  Switch fins = the leg's fins in
* both banks: the same drop in every leg.  All sources L=1280n: saturated
* at the tail's 0.14-0.27 V, and small enough units.
Nufa uf nbv vss vss nmos_lvt L=1280n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ bank A fixed part, 6 units: G at code 0 is 6/39 of G at code 32
Nufb uf nbb vss vss nmos_lvt L=1280n nfin=66 delvtrand={mmsig*sqrt(2/66)*agauss(0,1,1)} $ bank B fixed part, 5.5 x 6 units
Nsf t en uf vss nmos_lvt L=20n nfin=78 delvtrand={mmsig*sqrt(2/78)*agauss(0,1,1)} $ series device of the fixed part (gate at en): the same drop as a switched leg
Nu0a u0 nbv vss vss nmos_lvt L=1280n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ bank A, bit 0: 1 unit(s)
Nu0b u0 nbb vss vss nmos_lvt L=1280n nfin=11 delvtrand={mmsig*sqrt(2/11)*agauss(0,1,1)} $ bank B, bit 0: 5.5 x 1 units
Ns0 t g0 u0 vss nmos_lvt L=20n nfin=13 delvtrand={mmsig*sqrt(2/13)*agauss(0,1,1)} $ bit 0 switch, fins of both banks' legs
Nu1a u1 nbv vss vss nmos_lvt L=1280n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ bank A, bit 1: 2 unit(s)
Nu1b u1 nbb vss vss nmos_lvt L=1280n nfin=22 delvtrand={mmsig*sqrt(2/22)*agauss(0,1,1)} $ bank B, bit 1: 5.5 x 2 units
Ns1 t g1 u1 vss nmos_lvt L=20n nfin=26 delvtrand={mmsig*sqrt(2/26)*agauss(0,1,1)} $ bit 1 switch, fins of both banks' legs
Nu2a u2 nbv vss vss nmos_lvt L=1280n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ bank A, bit 2: 4 unit(s)
Nu2b u2 nbb vss vss nmos_lvt L=1280n nfin=44 delvtrand={mmsig*sqrt(2/44)*agauss(0,1,1)} $ bank B, bit 2: 5.5 x 4 units
Ns2 t g2 u2 vss nmos_lvt L=20n nfin=52 delvtrand={mmsig*sqrt(2/52)*agauss(0,1,1)} $ bit 2 switch, fins of both banks' legs
Nu3a u3 nbv vss vss nmos_lvt L=1280n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ bank A, bit 3: 8 unit(s)
Nu3b u3 nbb vss vss nmos_lvt L=1280n nfin=88 delvtrand={mmsig*sqrt(2/88)*agauss(0,1,1)} $ bank B, bit 3: 5.5 x 8 units
Ns3 t g3 u3 vss nmos_lvt L=20n nfin=104 delvtrand={mmsig*sqrt(2/104)*agauss(0,1,1)} $ bit 3 switch, fins of both banks' legs
Nu4a u4 nbv vss vss nmos_lvt L=1280n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ bank A, bit 4: 16 unit(s)
Nu4b u4 nbb vss vss nmos_lvt L=1280n nfin=176 delvtrand={mmsig*sqrt(2/176)*agauss(0,1,1)} $ bank B, bit 4: 5.5 x 16 units
Ns4 t g4 u4 vss nmos_lvt L=20n nfin=208 delvtrand={mmsig*sqrt(2/208)*agauss(0,1,1)} $ bit 4 switch, fins of both banks' legs
* tail reference: a weak-inversion Delta-Vgs cell (1 : 8 pair, Rp) makes
* iref = n VT ln(8) / Rp, 8.0 / 8.5 / 9.3 uA at tt / ss / ff, so the pair's
* gm = itail / (n VT) and G = gm Rf hold Rf/Rp x ln(8) x (unit ratio): G
* follows neither VT nor the bias current (nb from zq_bias gave G 14 % lower
* at ss and 10 % higher at ff than at tt, docs/notes/zq_vga-gain-corners.md;
* with mismatch zq_bias's current spreads 43 % sigma, which moved the first
* VGA's G by 42 %).  Mirrored x 4 into a diode of the tail's geometry (nbl,
* L=1280n) that the code units copy.  Sizes for matching: G's sigma with
* mmsig = 15 mV is 6.6 / 4.5 / 7.6 % at tt / ss / ff, 24 copies each with
* its own zq_bias, code 34 (benches/unit/vga_mm.sp; about 31 % with
* 16/128-fin pairs and 4-fin mirrors, docs/notes/zq_vga-reference-mismatch.md).
Nr1 nr nr vss vss nmos_lvt L=40n nfin=256 delvtrand={mmsig*sqrt(2/256)*agauss(0,1,1)} $ 1 x side, diode: about 0.03 uA/fin, deep weak inversion; 256 and 2048 fins put sigma(Delta-Vgs) near 1.4 mV, 2.5 % of iref
Nr2 pm nr rp vss nmos_lvt L=40n nfin=2048 delvtrand={mmsig*sqrt(2/2048)*agauss(0,1,1)} $ 8 x side: Delta-Vgs = n VT ln(8) across Rp, 56 / 71 / 52 mV at tt / ss / ff; its drain (pm) stays 0.21 V or more above rp, so it stays saturated at ss
Rp rp vss {7.0k*rfac}
Nq1 pm pm vdd vdd pmos_lvt L=1280n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ mirror diode, iref plus the start-up current; L=1280n x 64 fins: moderate inversion, and Vsg small enough (0.38 V at ss) for Nr2's drain
Nq2 nr pm vdd vdd pmos_lvt L=1280n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ mirror into the 1 x side
Nq3 nbl pm vdd vdd pmos_lvt L=1280n nfin=256 delvtrand={mmsig*sqrt(2/256)*agauss(0,1,1)} $ 4 x copy of iref into the tail diode: four times the fins halve its copy error
Nbl nbl nbl vss vss nmos_lvt L=1280n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ tail diode, 96 units: a 2-fin unit carries (iref + start-up)/24, about 0.34 uA at tt; 192 fins so that its own offset moves the tail little
Nst pm nb sst vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ start-up: sinks 0.10 / 0.10 / 0.13 uA from the mirror diode (two in series at nb, 1.3 % of iref), so the zero-current state cannot hold
Nst2 sst nb vss vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ second of the series pair
* enable: nbv = nbl when en = 1, vss when en = 0; nbb = nbv when g5 = 1, vss when g5 = 0
Nen nbl en nbv vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ pass gate: carries no DC current, minimum size
Ndis nbv enb vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ en = 0: tail gates to ground
Nip enb en vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Nin enb en vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Nex nbv g5 nbb vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ exponent pass gate: no DC current, minimum size
Nexd nbb g5b vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ g5 = 0: bank B gates to ground
Nxp g5b g5 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ g5 inverter
Nxn g5b g5 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ g5 inverter
Nsh vo enb s vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ en = 0: shorts Rf (a few k against 44k), so leakage into s cannot move vo (with the first VGA 0.2 uA at ss, 105 C put 7.5 mV on vo without it); now vo - vcan0 = 0.5 / 1.0 / 0.4 mV at en = 0 (vga_gain)
* output amplifier, stage 1: s (-) on the diode side, vcan0 (+) on the output side
Noa o1 s to vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ 10 uA: weak inversion, gm about 0.3 mS; Cc = 4 fF, Rz = 12 k and Cf = 2 fF keep the loop free of peaking into the I/Q cells' vcan load (benches/unit/vga_ac.sp)
Nob o2 vcan0 to vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ twin of Noa
Npo1 o1 o1 vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ mirror diode, 10 uA
Npo2 o2 o1 vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ mirror output o2
Not to nb vss vss nmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ two bias units: 20 uA
* stage 2: PMOS common source sized so that o2 = o1 at 40 uA
Nps vo o2 vdd vdd pmos_lvt L=40n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ 40 uA at o2 = o1 (12 fins, 6 x Npo2: its Vds is lower than Npo1's); drives Rf over +-0.15 V
Nns vo nb vss vss nmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ four bias units: 40 uA sink
Cc vo zc {4f*cfac}
Rz zc o2 {12k*rfac}
Rf vo s {44k*rfac}
* output coupling (see the header); Ro carries only the AC current (0.15 V /
* 2 M = 75 nA).  It returns into a local node vr (Cr, and Rr to vcan0), not
* into vcan0 itself: vcan0 is nb through 400 k and 1 pF (zq_vcref) and is the
* ring's strongest leg, so Ro's current at 10 MHz would put vcan / 125 on it
* (a path from the cancellation back into the ring's frequency); through
* Rr Cr (80 kHz) it is 125 x smaller again.  DC: vcan = vr = vcan0.
* Cf across Rf keeps the amplifier's loop stable against the capacitance at s
Co vo vcan {2p*cfac}
Ro vcan vr {2meg*rfac}
Rr vr vcan0 {1meg*rfac}
Cr vr vss {2p*cfac}
Cf vo s {2f*cfac}
Cw_t t vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_s s vss {cwire}
Cw_nbv nbv vss {cwire}
Cw_enb enb vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_vo vo vss {cwire}
Cw_vr vr vss {cwire}
Cw_to to vss {cwire}
Cw_zc zc vss {cwire}
Cw_u0 u0 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_u3 u3 vss {cwire}
Cw_u4 u4 vss {cwire}
Cw_uf uf vss {cwire}
Cw_nr nr vss {cwire}
Cw_pm pm vss {cwire}
Cw_rp rp vss {cwire}
Cw_nbl nbl vss {cwire}
Cw_sst sst vss {cwire}
Cw_nbb nbb vss {cwire}
Cw_g5b g5b vss {cwire}
.ends zq_vga
