* zq_vga: gain stage of the cancellation path (design review R6, S1, S2,
* DR-4, DR-7).  vcan = vcan0 + G x (inp - inn) in the path's band.
* G = a x gm x Rf: a = 1/2, a resistive attenuator at the pair's gates (so
* the pair's linear range, in the TIA's output, is twice its own: the I and
* Q paths have two delay cells on vcan, DR-7, and G is halved to keep the
* gain table); gm of a weak-inversion NMOS pair whose tail is steered from
* binary-weighted current units by the code; the pair's current, folded to
* one side by a PMOS mirror, flows into the virtual ground s of a two-stage
* amplifier whose feedback resistor Rf sets its output vo.  The units copy a
* Delta-Vgs reference whose resistor is a switched capacitor clocked by the
* ring (ckp / ckn, in zq_core the divider buffer's outputs dbp / dbn), so
* G = a x ln 8 x 2 Csc f_clk x Rf x (unit ratio): in proportion to the ring's
* frequency and to rfac x cfac, the inverse of the conversion's 1 / (R Cf),
* and the path gain conversion x G x the path's ps/V becomes a ratio of like
* quantities (review S2).  A DC servo holds vo's mean at vcan0; vcan follows
* vo through Co and rests at vcan0; en switches Co's precharged far plate
* onto vcan (DR-4).
* Code: tail = (24 + m)(1 + 4/3 e) units, m = g4..g0, e = g5 (24..128.3).
* Hazard: the TIA's 2f ripple is differential and compresses the pair; the
* attenuator halves it.  Figures: the path bench, the unit decks vga_*.sp,
* the datasheet; history in docs/notes/zq_vga-*.md.
* Ports: vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb ckp ckn
.subckt zq_vga vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb ckp ckn
* the attenuator: half of inp - inn reaches the pair's gates (Rsh = 2 Ra, a
* ratio that no corner moves); the common mode passes with no current
Rai inn ga {RA*rfac}
Rbi inp gb {RA*rfac}
Rsh ga gb {2*RA*rfac}
* input pair: gb (inp) drains into s directly, ga (inn) through the mirror,
* so that inp - inn > 0 pulls current out of s and raises vo and vcan
Nia d1 ga t vss nmos_lvt L=40n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ weak inversion at the middle codes (78 nA a fin at code 32, 4 GHz, tt), so gm follows the tail current; L=40n x 192 fins for matching (its offset is multiplied by G and taken by the servo) and little capacitance at s and d1
Nib s gb t vss nmos_lvt L=40n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ twin of Nia
Npa d1 d1 vdd vdd pmos_lvt L=80n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ mirror diode; 48 fins for matching, L=80n: at L=160n its capacitance at d1 cost 0.8 degree at 100 MHz at ss (docs/notes/zq_vga-corner-spread-density.md)
Npb s d1 vdd vdd pmos_lvt L=80n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ mirror output into s
* tail: mantissa m = g4..g0 (0..31), exponent e = g5: tail = (24 + m)(1 + 4/3 e)
* units, codes 0..31 give 24..55 units, codes 32..63 give 56..128.3: every step
* at most 1/24 (4.2 %), 1.8 % from code 31 to 32, 5.3 x from code 0 to 63.
* Bank A (gate nbl) carries the weights in 6-fin units, bank B (gate nbb, on
* with g5) 4/3 of them in 8-fin units; leg i of both banks drains into u_i,
* switched onto t by g_i with half the legs' fins (the same drop in every leg).
* Sources at L=160n: with L=1280n (0.17 uA a fin) they left saturation as t
* fell at the higher clock rates (docs/notes/zq_vga-sc-reference-proportionality.md).
Nufa uf nbl vss vss nmos_lvt L=160n nfin=144 delvtrand={mmsig*sqrt(2/144)*agauss(0,1,1)} $ bank A fixed part, 24 units of 6 fins
Nufb uf nbb vss vss nmos_lvt L=160n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ bank B fixed part, 24 units of 8 fins (4/3 of an A unit each)
Nsf t vdd uf vss nmos_lvt L=20n nfin=168 delvtrand={mmsig*sqrt(2/168)*agauss(0,1,1)} $ series device of the fixed part (gate at vdd): the same drop as a switched leg, half the legs' fins
Nu0a u0 nbl vss vss nmos_lvt L=160n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ bank A, bit 0: 1 unit(s)
Nu0b u0 nbb vss vss nmos_lvt L=160n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ bank B, bit 0: 1 x 4/3 units
Ns0 t g0 u0 vss nmos_lvt L=20n nfin=7 delvtrand={mmsig*sqrt(2/7)*agauss(0,1,1)} $ bit 0 switch, half the fins of both banks' legs
Nu1a u1 nbl vss vss nmos_lvt L=160n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ bank A, bit 1: 2 unit(s)
Nu1b u1 nbb vss vss nmos_lvt L=160n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ bank B, bit 1: 2 x 4/3 units
Ns1 t g1 u1 vss nmos_lvt L=20n nfin=14 delvtrand={mmsig*sqrt(2/14)*agauss(0,1,1)} $ bit 1 switch, half the fins of both banks' legs
Nu2a u2 nbl vss vss nmos_lvt L=160n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ bank A, bit 2: 4 unit(s)
Nu2b u2 nbb vss vss nmos_lvt L=160n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ bank B, bit 2: 4 x 4/3 units
Ns2 t g2 u2 vss nmos_lvt L=20n nfin=28 delvtrand={mmsig*sqrt(2/28)*agauss(0,1,1)} $ bit 2 switch, half the fins of both banks' legs
Nu3a u3 nbl vss vss nmos_lvt L=160n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ bank A, bit 3: 8 unit(s)
Nu3b u3 nbb vss vss nmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ bank B, bit 3: 8 x 4/3 units
Ns3 t g3 u3 vss nmos_lvt L=20n nfin=56 delvtrand={mmsig*sqrt(2/56)*agauss(0,1,1)} $ bit 3 switch, half the fins of both banks' legs
Nu4a u4 nbl vss vss nmos_lvt L=160n nfin=96 delvtrand={mmsig*sqrt(2/96)*agauss(0,1,1)} $ bank A, bit 4: 16 unit(s)
Nu4b u4 nbb vss vss nmos_lvt L=160n nfin=128 delvtrand={mmsig*sqrt(2/128)*agauss(0,1,1)} $ bank B, bit 4: 16 x 4/3 units
Ns4 t g4 u4 vss nmos_lvt L=20n nfin=112 delvtrand={mmsig*sqrt(2/112)*agauss(0,1,1)} $ bit 4 switch, half the fins of both banks' legs
* unit current: a Delta-Vgs cell (Nr1 : Nr2 = 1 : 8) whose resistor is the
* switched capacitor below: iref = Delta-Vgs x 2 Csc f_clk, so the pair's
* gm = itail / (n VT) and G = gm Rf hold ln(8) x 2 Csc f_clk x Rf x (unit
* ratio): in proportion to the ring's frequency and to Rf Csc (rfac x cfac),
* which cancels the conversion's 1/(R Cf) (review S2).
Nr1 nr nr vss vss nmos_lvt L=640n nfin=96 delvtrand={mmsig*sqrt(2/96)*agauss(0,1,1)} $ 1 x side, diode; L=640n: moderate inversion, so Delta-Vgs rises with the current (66 / 74 / 82 mV at 2 / 4 / 6 GHz, tt, 19.7 fF) and cancels the input pair's falling gm/I; at L=40n DIBL made it fall instead
Nr2 pm nr rp vss nmos_lvt L=640n nfin=768 delvtrand={mmsig*sqrt(2/768)*agauss(0,1,1)} $ 8 x side; its source rp carries Delta-Vgs onto the switched capacitor
* the switched capacitor: Csa and Csb take turns, each charged from rp for
* half a clock period and emptied to vss for the other half: 2 Csc of charge
* a period (a 1 / (2 Csc f) resistor); Cs smooths rp; with the clock stopped
* no DC path is left and the current falls to the start-up stack's.
Nsa1 xa ckp rp vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ cap a onto rp while ckp is high; 6 fins settle 9.85 fF within the half period up to 6 GHz (12 fins for 19.7 fF drew a current in proportion to f within 1.2 % over 1-6 GHz with rp held)
Nsa2 xa ckn vss vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ cap a to vss while ckn is high
Nsb1 xb ckn rp vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ cap b onto rp while ckn is high
Nsb2 xb ckp vss vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ cap b to vss while ckp is high
Csa xa vss {CSC*cfac}
Csb xb vss {CSC*cfac}
Cs rp vss {1p*cfac}
Nq1 pm pm vdd vdd pmos_lvt L=1280n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ mirror diode, iref plus the start-up current; L=1280n x 64 fins: moderate inversion
Nq2 nr pm vdd vdd pmos_lvt L=1280n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ mirror into the 1 x side
Nq3 nbl pm vdd vdd pmos_lvt L=1280n nfin=256 delvtrand={mmsig*sqrt(2/256)*agauss(0,1,1)} $ 4 x copy of iref into the tail diode
Nbl nbl nbl vss vss nmos_lvt L=160n nfin=384 delvtrand={mmsig*sqrt(2/384)*agauss(0,1,1)} $ tail diode, 64 units of 6 fins: a unit carries iref / 16
Nst pm nb sst vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ start-up: a stack of four at nb sinks a few tens of nA from the mirror diode, so the zero-current state cannot hold (a stack of two, 0.10 uA, was 2 % of iref at 2 GHz)
Nst2 sst nb sst2 vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ second of the stack
Nst3 sst2 nb sst3 vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ third of the stack
Nst4 sst3 nb vss vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ fourth of the stack
* exponent: nbb = nbl when g5 = 1, vss when g5 = 0
Nex nbl g5 nbb vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ exponent pass gate: no DC current, minimum size
Nexd nbb g5b vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ g5 = 0: bank B gates to ground
Nxp g5b g5 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ g5 inverter
Nxn g5b g5 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ g5 inverter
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
Rf vo s {33k*rfac}
Cf vo s {2f*cfac}
* DC servo on vo: vo through a 1 MHz RC (Rsl, Csl) into a 5-transistor OTA
* against vcan0, integrating on Cint (vint); vint drives Nca, a sink into
* the mirror's diode side, against Ncb at vcan0 into s: vo above vcan0
* raises vint, the mirror sources more into s and vo falls.  At DC it holds
* vo at vcan0 plus the OTA's own offset, whatever the offsets of the pair,
* the mirror and the TIA (review S1, DR-7).
Rsl vo vf {1meg*rfac}
Csl vf vss {160f*cfac}
Nva dva vf tv vss nmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ servo OTA input (vo's side); 64 fins L=160n for its offset, which sets vo's DC
Nvb vint vcan0 tv vss nmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ twin of Nva
Nva2 dva dva vdd vdd pmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ servo mirror diode; 64 fins for its offset
Nvb2 vint dva vdd vdd pmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ servo mirror output
Nvt tv nb vss vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ servo OTA tail from nb (zq_bias, on without the clock, so the .op and a stopped ring keep the servo alive; from nbl it had no current at the .op: docs/notes/zq_vga-servo-integrator-load.md)
Cint vint vss {2p*cfac}
Nca d1 vint vss vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ servo output: vint's gate only, no resistor on the integrator (33 k to s took its gain to 0.06: docs/notes/zq_vga-servo-integrator-load.md)
Ncb s vcan0 vss vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ the servo's reference sink
* output: vcan follows vo through Co and rests at vr (Ro; vr is vcan0
* through Rr, Cr, so vcan0, the ring's strongest leg, carries no signal
* current).  The VGA runs whatever en is.  en = 0: the series switch from
* Co's far plate x to vcan is open, the shunt holds vcan at vr and x rests at
* vr through the precharge switch and Rxp (100 ns), so Co holds vo - vr;
* en = 1 closes the series switch and opens the other two: vcan moves by the
* switches' charge only (review DR-4).
Co vo x {2p*cfac}
Nen x en vcan vss nmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ series switch, NMOS half; 32 + 32 fins: with 24 + 24 its resistance on the cells' gate load cost 0.45 degree at 100 MHz at ss
Npen x enb vcan vdd pmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ series switch, PMOS half
Nsh vcan enb vr vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ en = 0: vcan to vr (2 + 2 fins: little gate load on vcan)
Npsh vcan en vr vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ shunt's PMOS half
Npc x enb xp vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ en = 0: x to vr through Rxp
Nppc x en xp vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ precharge switch's PMOS half
Rxp xp vr {50k*rfac}
Nip enb en vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Nin enb en vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Ro vcan vr {2meg*rfac}
Rr vr vcan0 {1meg*rfac}
Cr vr vss {2p*cfac}
Cw_t t vss {cwire}
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_s s vss {cwire}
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
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_nbl nbl vss {cwire}
Cw_sst sst vss {cwire}
Cw_sst2 sst2 vss {cwire}
Cw_sst3 sst3 vss {cwire}
Cw_nbb nbb vss {cwire}
Cw_g5b g5b vss {cwire}
Cw_vf vf vss {cwire}
Cw_dva dva vss {cwire}
Cw_tv tv vss {cwire}
Cw_vint vint vss {cwire}
Cw_x x vss {cwire}
Cw_xp xp vss {cwire}
Cw_enb enb vss {cwire}
.param CSC=9.85f
* Ra: with the pair's gate capacitance a pole of a few GHz (the 2f ripple
* falls further; its phase at 100 MHz counts in the path's 15 degrees); the
* TIA sees 4 Ra across its outputs
.param RA=6k
.ends zq_vga
