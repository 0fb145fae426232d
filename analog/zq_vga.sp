* zq_vga: gain stage of the cancellation path (design review R6, S1, S2,
* DR-4, DR-7).  vcan = vcan0 + G x (inp - inn) in the path's band.
* G = gm x Rf: gm of a weak-inversion NMOS pair whose tail is steered from
* binary-weighted current units by the code; the pair's current, folded to
* one side by a PMOS mirror, flows into the virtual ground s of a two-stage
* amplifier whose feedback resistor Rf sets its output vo.  The units copy a
* Delta-Vgs reference whose resistor is a switched capacitor clocked by the
* ring (ckp / ckn, in zq_core the divider buffer's outputs dbp / dbn), so
* G = ln 8 x 2 Csc f_clk x Rf x (unit ratio): in proportion to the ring's
* frequency and to rfac x cfac, the inverse of the conversion's 1 / (R Cf),
* and the path gain conversion x G x the cell's ps/V becomes a ratio of like
* quantities (review S2).  A DC servo holds vo's mean at vcan0; vcan follows
* vo through Co and rests at vcan0; en switches Co's precharged far plate
* onto vcan (DR-4).
* Code: tail = (24 + m)(1 + 4/3 e) units, m = g4..g0, e = g5 (24..128.3).
* The figures below were measured before the input RC of review DR-7: it
* adds about 3 to 5 degrees of lag at 100 MHz (the path bench prints the
* path's phase) and leaves G without the TIA's ripple as it was.
* Figures at tt / ss / ff, nb from zq_bias, vcan0 from nb through zq_core's
* RC, clock 4 GHz (benches/unit/vga_gain.sp):
*   G at codes 0 / 31 / 32 / 33 / 34 / 63 (at vo): 5.25 / 11.57 / 11.77 /
*   12.23 / 12.69 / 25.24, 6.92 / 14.75 / 15.06 / 15.62 / 16.18 / 30.96,
*   4.00 / 8.89 / 9.04 / 9.40 / 9.76 / 19.68; the 14 codes printed rise in
*   order (nonmono_codes 0); steps 31-32 / 32-33 / 33-34: 1.8 / 3.9 / 3.7,
*   2.1 / 3.7 / 3.6, 1.7 / 4.0 / 3.8 %; G per unit within -6.5..+4.0 /
*   -10.3..+7.2 / -5.0..+3.2 % of code 32's; code 63 / code 0 = 4.8 / 4.5 /
*   4.9; g_unit (G per unit and GHz) 0.0526 / 0.0672 / 0.0404; supply at
*   code 32 110 / 125 / 115 uA; vo's range (incremental gain within 10 % of
*   its small-signal value, a +-30 mV input ramp at code 32) 0.150..0.560 /
*   0.121..0.531 / 0.209..0.505 V, +190 / -219, +154 / -256, +141 / -156 mV
*   about vcan0; the reference's start-up from the .op's stopped state (the
*   supply current at 95 %) 57.5 / 54.2 / 54.1 ns.
* Into the I/Q cells' vcan inputs at 4 GHz (benches/unit/vga_ac.sp, tt):
*   G at 100 MHz 11.61 at code 32, phase -4.6 degrees (-5.1 at code 0, -4.6
*   at code 63); at 400 MHz 1.005 x the 100 MHz gain (no peaking there);
*   the clock's ripple on vcan 0.031 mV peak-to-peak; with the clock stopped
*   G at 100 MHz falls to 0.22 (1.9 % of running) within 150 ns.
* In proportion to the clock (benches/unit/vga_fclk.sp, code 32, the clock
*   at 2 / 3 / 4 / 5 / 6 GHz in one transient): G per GHz 3.004 / 2.937 /
*   2.921 / 2.924 / 2.947 at tt (within 1.95 % of their mean), 3.869 /
*   3.775 / 3.753 / 3.735 / 3.706 at ss (2.7 %), 2.373 / 2.268 / 2.216 /
*   2.198 / 2.217 at ff (5.2 %; 1.6 % over 3 to 6 GHz, the ring's range at
*   ff is 3.0 to 6.7 GHz).
* The path with one code (32) in every band (benches/canc_gain.py --target
*   3.5 4.0 4.5 --code 32): path gain 0.998 / 0.969 / 0.937 at tt (bands 7,
*   5, 3; 3.52 / 3.90 / 4.37 GHz), 0.763 / 0.736 / 0.657 at ss (bands 3, 2,
*   0; 3.60 / 3.88 / 4.56 GHz), 1.070 / 1.039 / 1.010 at ff (bands 14, 10,
*   7; 3.46 / 3.95 / 4.42 GHz); the VGA's phase at 100 MHz -4.6 to -4.7 /
*   -6.7 / -3.5 to -3.6 degrees; the clock's ripple on vcan at most 0.015 mV,
*   0.001 ps at the I cell.
* Mismatch (mmsig = 15 mV, 24 copies each with its own zq_bias, code 32,
*   benches/unit/vga_mm.sp, tt / ss; ff not run): vo's DC at the .op (the
*   servo's equilibrium) -5.1 / -13.2 mV mean, 5.3 / 6.3 mV sigma, 16.6 /
*   28.8 mV at most; the offset the servo takes out (vo's move when the
*   reference starts) 30 / 38 mV sigma, 66 / 83 at most; G 11.53 / 15.07
*   mean, sigma 20.0 / 5.0 %, 1.92 / 13.56 to 14.7 / 16.32: at tt one copy
*   read 1.92 at 120-130 ns (docs/notes/zq_vga-startup-mismatch.md).
* Enable (DR-4; benches/unit/vga_en.sp, tt, twenty mismatch copies, en at
*   300 ns): vcan's step 100 ns after en -0.22 mV mean, 1.05 mV sigma,
*   2.40 mV at most (0.14 ps at the I cell at -60.3 ps/V, the 3.90 GHz band
*   at tt); ss, ff and the nominal run not run.
* Ports: vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb ckp ckn
.subckt zq_vga vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb ckp ckn
* input filter: the TIA's 2f ripple (up to about 110 mV differential at
* ff) compresses the pair and eats vo's linear range (review DR-7); a
* first-order RC on each gate, pole near 1.8 GHz at tt (1.3 GHz at ss,
* 2.5 GHz at ff): a third of the ripple at 8 GHz, 3 to 4 degrees at 100 MHz
Rfp inp inpf {2k*rfac} $ no DC current (gates): its noise, 6 nV/sqrt(Hz), is small against the TIA's output noise
Rfn inn innf {2k*rfac} $ twin of Rfp
Cfp inpf vss {45f*cfac} $ with Rfp: the pole above
Cfn innf vss {45f*cfac} $ twin of Cfp
* input pair: inp drains into s directly, inn through the mirror, so that
* inp - inn > 0 pulls current out of s and raises vo and vcan
Nia d1 innf t vss nmos_lvt L=40n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ weak inversion at the middle codes (78 nA a fin at code 32, 4 GHz, tt), so gm follows the tail current; L=40n x 192 fins for matching (its offset is multiplied by G and taken by the servo) and little capacitance at s and d1
Nib s inpf t vss nmos_lvt L=40n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ twin of Nia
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
* DC servo on vo: vo through a 2 MHz RC (Rsl, Csl) into a 5-transistor OTA
* against vcan0, integrating on Cint (vint); vint drives Nca, a degenerated
* sink out of s, against Ncb, a fixed source into s (from nb through Nbn
* and Nbq): vo above vcan0 lowers vint, Nca sinks less and vo falls.  At DC it holds vo at vcan0 plus the
* OTA's own offset, whatever the offsets of the pair, the mirror and the
* TIA (review S1, DR-7), within Nca's range about Ncb's current, about
* +-4 uA; the pair's and the mirror's mismatch with the tail at its running
* current asks up to that (review U4; a 1-fin sink pair gave +2 / -0.2 uA:
* docs/notes/zq_vga-servo-range.md).  Neither touches the mirror's current.
Rsl vo vf {1meg*rfac}
Csl vf vss {80f*cfac} $ 2 MHz with Rsl: the servo's loop, faster with Nca's larger gm, keeps its peaking near 1 % (at 1 MHz it read 3 %)
Nva dva vcan0 tv vss nmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ servo OTA input on vcan0 (the diode's side: Nca sinks out of s, so vo up must pull vint down); 64 fins L=160n for its offset, which sets vo's DC
Nvb vint vf tv vss nmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ servo OTA input on vo's side, twin of Nva
Nva2 dva dva vdd vdd pmos_lvt L=160n nfin=128 delvtrand={mmsig*sqrt(2/128)*agauss(0,1,1)} $ servo mirror diode, twice Nvb2: the OTA balances with vf about nVT ln 2 under vcan0, so vo rests 12-14 mV below it, where the output stage keeps its gain at ss (vo 20 mV higher cost 0.25 % of G there) and vo's range is the wider
Nvb2 vint dva vdd vdd pmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ servo mirror output
Nvt tv nb vss vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ servo OTA tail from nb (zq_bias, on without the clock, so the .op and a stopped ring keep the servo alive; from nbl it had no current at the .op: docs/notes/zq_vga-servo-integrator-load.md)
Cint vint vss {14p*cfac} $ with Nca's gm (about 1/(Rca + 1/gm), 25 uS) the servo's corner stays near the 1-fin design's 10-20 kHz
Nca s vint sca vss nmos_lvt L=160n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ servo output: sinks out of s, 16 fins so that vint stays within its swing at ss while Rca sets the current
Rca sca vss {33k*rfac} $ degeneration: Nca's current near (vint - Vgs) / Rca, its gm about 1/Rca, its mismatch divided by 1 + gm Rca
Ncb s pr vdd vdd pmos_lvt L=1280n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ the servo's reference source into s, a copy of Nbq: Nca sinks it back at the servo's rest; from nb, not the clocked reference, so a start from a stopped clock finds the servo near its running state
Nbq pr pr vdd vdd pmos_lvt L=1280n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ diode for Ncb; L=1280n x 48 fins for matching
Nbn pr nb vss vss nmos_lvt L=1280n nfin=28 delvtrand={mmsig*sqrt(2/28)*agauss(0,1,1)} $ sets Ncb's current from nb, about 6 / 5 / 8 uA at tt / ss / ff: the servo's range below its rest (the copies ask up to 4.5 uA at ss)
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
Cw_inpf inpf vss {cwire}
Cw_innf innf vss {cwire}
Cw_t t vss {cwire}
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
Cw_sca sca vss {cwire}
Cw_pr pr vss {cwire}
Cw_x x vss {cwire}
Cw_xp xp vss {cwire}
Cw_enb enb vss {cwire}
.param CSC=9.85f
.ends zq_vga
