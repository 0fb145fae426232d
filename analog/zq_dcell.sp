* zq_dcell: pseudo-differential delay cell of the ring, the replica and the
* I/Q delay paths (one cell for all three, so their gains track).
*
*   inverter inp -> outn and inverter inn -> outp; a cross-coupled inverter
*   latch between outp and outn.  The four NMOS source into one starved node
*   vsn; vsn reaches vss through four parallel legs: a small fixed always-on
*   leg (gate at vdd), vc (the loop), vtrk (slow tracking) and vcan
*   (cancellation, the strongest).  vc, vtrk, vcan high = more current =
*   faster.  The PMOS sit on the rail; the signal PMOS are a quarter of the
*   NMOS and the latch PMOS carry the rising edge, so the rising edge follows
*   the starved falling edge of the other side.  That makes the delay follow
*   the leg current nearly in proportion (the vcan authority of DR-7) while
*   the legs stay short of a current source.
*   band[3:0] switches binary capacitors onto outp and outn (band 0 fastest,
*   band 15 slowest).  kick pulls outp low to break the common-mode state
*   (DR-9); an ideal capacitor equal to the off kick device's drain charge
*   sits on outn so both outputs carry the same load (it replaced an off
*   dummy device: one device less, benches/unit/dcell_kickcap.sp).
*   Size parameter k (default 1): every fin count is {NFIN*k}, its mismatch
*   sigma sqrt(2/(NFIN*k)), every capacitor {C*k*cfac}, so a k=4 cell is four
*   cells in one, for the cost of one in simulation.  Ring and I/Q cells use
*   k=1, the replica's two stages k=4 (zq_rdelay).  ngspice's m= on the X
*   line does not do this: it scales the capacitors but not the OSDI FinFETs
*   (docs/notes/dcell-mfactor-osdi.md).  Check: benches/unit/dcell_mfactor.sp
*   at tt, k=4 29.49 ps against 29.60 ps for four parallel k=1 cells on
*   4 x 20 fF, supply current 0.996 of theirs.
*   21 devices (budget 24).
*
* Measured by benches/osc.py (range, overlap, temperature hold, supply
* sensitivity, Kvco, vtrk range, stage delays, start-up, delay against vcan),
* benches/unit/dcell_vcan.sp (delay against vcan) and
* benches/unit/ring_latch.sp (restart from the common-mode latched state).
* Measured by benches/osc.py (tt / ss / ff; tt through `signoff sim`), this
* cell (kick dummy as a capacitor, size parameter): ring with loads
* 2.317-5.868 / 1.634-4.623 / 3.352-7.151 GHz, overlap >= 204 / 103 / 268 %
* of a step, hold margin 22.9 / 23.0 / 21.2 %, supply 14.9 / 27.5 / 15.9 %/V,
* Kvco at 4 GHz 3.38 / 3.12 / 2.94 GHz/V (over the 1-2 target), vtrk >=
* 21.9 / 21.6 / 21.1 %, one cell's vcan range 4.59 / 4.28 / 4.80 ps = 2.58 /
* 1.30 / 2.53 x 1.5 x the tap excursion, start-up <= 0.24 / 0.36 / 0.16 ns,
* stage delays equal to 0.01 ps, ring power at 4 GHz 1.55 / 1.00 / 2.59 mW
* (0.39 / 0.25 / 0.65 mW a k=1 cell).
* Delay against vcan at tt, band 4 (benches/unit/dcell_vcan.sp): 31.44,
* 30.86, 29.28, 26.84, 24.29, 22.52, 21.57 ps for vcan0 -0.15 .. +0.15 V
* (run with the former dummy device; osc now gives 31.43 / 26.84 / 21.56 ps).
.subckt zq_dcell vdd vss inp inn outp outn vc vtrk vcan kick b0 b1 b2 b3 k=1
* signal inverters and latch at twice the minimum length: the ring has speed to
* spare (band 0 reaches 5.5 GHz and more at tt), and flicker noise falls with length
Npa outn inp vdd vdd pmos_lvt L=40n nfin={36*k} delvtrand={mmsig*sqrt(2/(36*k))*agauss(0,1,1)} $ weak pull-up (a quarter of the NMOS): the latch PMOS carry the rise, so it follows the starved fall
Nna outn inp vsn vss nmos_lvt L=40n nfin={162*k} delvtrand={mmsig*sqrt(2/(162*k))*agauss(0,1,1)} $ pull-down into vsn, wide so the legs set the current even on a slow input edge (vcan authority of one cell)
Npb outp inn vdd vdd pmos_lvt L=40n nfin={36*k} delvtrand={mmsig*sqrt(2/(36*k))*agauss(0,1,1)} $ mirror of Npa
Nnb outp inn vsn vss nmos_lvt L=40n nfin={162*k} delvtrand={mmsig*sqrt(2/(162*k))*agauss(0,1,1)} $ mirror of Nna
* cross-coupled latch: PMOS as strong as the signal NMOS makes p = n unstable (DR-9)
Nplp outp outn vdd vdd pmos_lvt L=40n nfin={108*k} delvtrand={mmsig*sqrt(2/(108*k))*agauss(0,1,1)} $ latch pull-up of outp, driven by the falling outn; 2/3 of the signal NMOS
Nnlp outp outn vsn vss nmos_lvt L=40n nfin={36*k} delvtrand={mmsig*sqrt(2/(36*k))*agauss(0,1,1)} $ latch pull-down, a third: holds the low side
Npln outn outp vdd vdd pmos_lvt L=40n nfin={108*k} delvtrand={mmsig*sqrt(2/(108*k))*agauss(0,1,1)} $ latch pull-up of outn
Nnln outn outp vsn vss nmos_lvt L=40n nfin={36*k} delvtrand={mmsig*sqrt(2/(36*k))*agauss(0,1,1)} $ latch pull-down
* starving legs, vsn to vss, twice the minimum length for flicker noise
Nsf vsn vdd vss vss nmos_lvt L=40n nfin={4*k} delvtrand={mmsig*sqrt(2/(4*k))*agauss(0,1,1)} $ fixed always-on part: the ring runs with every control at 0
Nsc vsn vc vss vss nmos_lvt L=40n nfin={44*k} delvtrand={mmsig*sqrt(2/(44*k))*agauss(0,1,1)} $ loop leg: band half-span >= half a step + 2.6 %, Kvco near 1.5-2 GHz/V
Nst vsn vtrk vss vss nmos_lvt L=40n nfin={134*k} delvtrand={mmsig*sqrt(2/(134*k))*agauss(0,1,1)} $ tracking leg: +-18 % of frequency at the vtrk range ends
Nsv vsn vcan vss vss nmos_lvt L=40n nfin={182*k} delvtrand={mmsig*sqrt(2/(182*k))*agauss(0,1,1)} $ cancellation leg, the strongest: delay authority >= 1.5 x the ripple excursion
Cw_vsn vsn vss {cwire}
* band bank, binary, 3.9 fF unit: bands 4 to 8 % apart, wide enough that ss (105 C)
* and ff (0 C) both cover 3.5 to 4.5 GHz; switch on-resistance x C <= 2 ps
Nb0p xp0 b0 vss vss nmos_lvt L=20n nfin={8*k} delvtrand={mmsig*sqrt(2/(8*k))*agauss(0,1,1)} $ switch, bit 0
Nb0n xn0 b0 vss vss nmos_lvt L=20n nfin={8*k} delvtrand={mmsig*sqrt(2/(8*k))*agauss(0,1,1)} $ switch, bit 0
Nb1p xp1 b1 vss vss nmos_lvt L=20n nfin={16*k} delvtrand={mmsig*sqrt(2/(16*k))*agauss(0,1,1)} $ switch, bit 1
Nb1n xn1 b1 vss vss nmos_lvt L=20n nfin={16*k} delvtrand={mmsig*sqrt(2/(16*k))*agauss(0,1,1)} $ switch, bit 1
Nb2p xp2 b2 vss vss nmos_lvt L=20n nfin={32*k} delvtrand={mmsig*sqrt(2/(32*k))*agauss(0,1,1)} $ switch, bit 2
Nb2n xn2 b2 vss vss nmos_lvt L=20n nfin={32*k} delvtrand={mmsig*sqrt(2/(32*k))*agauss(0,1,1)} $ switch, bit 2
Nb3p xp3 b3 vss vss nmos_lvt L=20n nfin={64*k} delvtrand={mmsig*sqrt(2/(64*k))*agauss(0,1,1)} $ switch, bit 3
Nb3n xn3 b3 vss vss nmos_lvt L=20n nfin={64*k} delvtrand={mmsig*sqrt(2/(64*k))*agauss(0,1,1)} $ switch, bit 3
C0p outp xp0 {3.9f*k*cfac}
C0n outn xn0 {3.9f*k*cfac}
C1p outp xp1 {7.8f*k*cfac}
C1n outn xn1 {7.8f*k*cfac}
C2p outp xp2 {15.6f*k*cfac}
C2n outn xn2 {15.6f*k*cfac}
C3p outp xp3 {31.2f*k*cfac}
C3n outn xn3 {31.2f*k*cfac}
Cw_xp0 xp0 vss {cwire}
Cw_xn0 xn0 vss {cwire}
Cw_xp1 xp1 vss {cwire}
Cw_xn1 xn1 vss {cwire}
Cw_xp2 xp2 vss {cwire}
Cw_xn2 xn2 vss {cwire}
Cw_xp3 xp3 vss {cwire}
Cw_xn3 xn3 vss {cwire}
* start-up kick and the capacitor that matches it on outn
Nk outp kick vss vss nmos_lvt L=20n nfin={12*k} delvtrand={mmsig*sqrt(2/(12*k))*agauss(0,1,1)} $ kick: a twelfth of the pull-up, enough to tip the latch
Ckd outn vss {0.135f*k*cfac} $ the off kick device's drain charge over the swing, 0.125-0.144 fF a 12 fins (benches/unit/dcell_kickcap.sp, ss-ff); was an off dummy device
.ends zq_dcell
