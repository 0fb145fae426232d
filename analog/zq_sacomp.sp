* zq_sacomp: StrongARM latch comparator with input swap switches, output
* inverters and a NOR SR latch.  swap = 0: internal inputs gp = inp, gn = inn; swap = 1: gp = inn,
* gn = inp (the decision inverts, the offset stays: the logic averages the two).
* clk = 0 resets o1, o2 to vdd (x1, x2 follow through the cross pair);
* clk = 1 evaluates: the side whose gate is higher pulls its output low first.
* q = 1 when gp > gn (o1 falls and sets the NOR latch through an inverter);
* the latch holds q while clk = 0.  clk from the logic, 250 MHz or slower.  Inputs at the detectors' common mode, vdd/2.
* Resolves 1 mV and 0.5 mV at every corner: benches/unit/sacomp_res.sp.
* Devices: 25 (budget 26).
.subckt zq_sacomp vdd vss inp inn clk swap q
* swap switches: static pass gates, a PMOS and an NMOS on each internal input;
* the inputs sit near vdd/2, so |vgs| = vdd/2 > vt for both types, and in
* either state both internal inputs pass through the same device type.
Ns1 gp swap inp vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ swap = 0: gp = inp; 2 fins, tens of kohm into a 0.3 fF gate
Ns2 gp swap inn vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ swap = 1: gp = inn
Ns3 gn swap inn vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ swap = 0: gn = inn
Ns4 gn swap inp vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ swap = 1: gn = inp
* StrongARM
Nt t clk vss vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ tail: 4 fins, the pair's source falls near vss so vgs ~ vdd/2
N1 x1 gp t vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ input pair: 4 fins, offset sigma 10.6 mV (removed by the swap)
N2 x2 gn t vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ input pair
N3 o1 o2 x1 vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ NMOS cross pair: half the input pair; also precharges x1 to vdd - vt
N4 o2 o1 x2 vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ NMOS cross pair
N5 o1 o2 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ PMOS cross pair: restores the winning side to vdd
N6 o2 o1 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ PMOS cross pair
N7 o1 clk vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ reset: 2 ns to precharge, minimum size
N8 o2 clk vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ reset
* buffers: o1 and o2 see two equal inverter inputs whatever the latch holds
* (a latch hung on o1/o2 directly gave a state-dependent offset over 1 mV,
* docs/notes/sacomp-latch-hysteresis.md)
Nb1p s o1 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ minimum size: the load on o1
Nb1n s o1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ minimum size
Nb2p r o2 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ mirror
Nb2n r o2 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ mirror
* NOR SR latch: s = 1 (o1 fell) sets q, r = 1 (o2 fell) resets q; both 0 in reset: hold
Nl1p l1 r vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ q = NOR(r, qb): minimum size, 250 MHz
Nl2p q qb l1 vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ q = NOR(r, qb)
Nl1n q r vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ q = NOR(r, qb)
Nl2n q qb vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ q = NOR(r, qb)
Nl3p l2 s vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ qb = NOR(s, q)
Nl4p qb q l2 vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ qb = NOR(s, q)
Nl3n qb s vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ qb = NOR(s, q)
Nl4n qb q vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ qb = NOR(s, q)
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_t t vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_s s vss {cwire}
Cw_r r vss {cwire}
Cw_qb qb vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l2 l2 vss {cwire}
.ends zq_sacomp
