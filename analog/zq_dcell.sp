* zq_dcell: pseudo-differential delay cell of the ring, the replica and the
* I/Q delay paths (one cell for all three, so their gains track).
*
*   inverter inp -> outn and inverter inn -> outp; a cross-coupled inverter
*   latch between outp and outn.  The four NMOS source into one starved node
*   vsn; vsn reaches vss through four parallel legs: a small fixed always-on
*   leg (gate at vdd), vc (the loop), vtrk (slow tracking) and vcan
*   (cancellation, the strongest).  vc, vtrk, vcan high = more current =
*   faster.  The loop's control is linearised (review R2): beside the loop
*   leg Nsc (nmos, L=80n) a pmos Npi with its gate on vc sources current from
*   the rail into vsn while vc is low; the legs' net current is Nsc's minus
*   Npi's, and Npi's gm fills the window's foot where Nsc is in weak
*   inversion (docs/notes/dcell-kvco-weak-inversion-foot.md,
*   dcell-kvco-short-leg-top.md).  Npi's current is wasted from the rail:
*   at vmid it is small, at the window's foot the ring is slower anyway.
*   The signal PMOS sit on the rail; the signal PMOS are a quarter of the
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
*   22 devices (budget 24).
*
* Measured by benches/osc.py (range, overlap, temperature hold, supply
* sensitivity, Kvco, vtrk range, stage delays, start-up, delay against vcan),
* benches/unit/dcell_vcan.sp (delay against vcan) and
* benches/unit/ring_latch.sp (restart from the common-mode latched state).
* Measured by benches/osc.py (`python3 benches/osc.py --corner tt|ss|ff`,
* after review R2/R3: Npi beside an L=80n Nsc, vcan0 from zq_vcref), tt / ss /
* ff: ring with loads 2.305-5.722 / 1.787-4.791 / 2.999-6.618 GHz, overlap
* >= 159.4 / 32.7 / 320.8 % of a step, hold margin 23.5 / 19.4 / 26.7 %;
* Kvco in the 4.0 GHz band at vmid 2.53 / 1.86 / 2.82 GHz/V (over the 1-2
* target); over the window, in the bands for 3.5, 4.0 and 4.5 GHz, 1.85-2.91
* / 1.39-2.02 / 1.80-3.16 GHz/V, i.e. 0.83-1.02 / 0.84-1.03 / 0.75-1.01 of
* each band's value at vmid (every band by quarters of the window: 0.85-1.03
* / 0.87-1.03 / 0.80-1.01); supply vddring -6.4 / +34.5 / -21.8 %/V, vdd
* -4.3 / -3.3 / -4.3 %/V within 4 ns of a step (36.7 / 56.8 / 23.9 %/V
* settled, through vcan0 = nb); vtrk >= 20.6 / 15.8 / 25.2 % (ss under the
* 18 % budget: open); one cell's vcan range 4.92 / 3.48 / 4.97 ps = 6.49 /
* 0.85 / 1.91 x 1.5 x the tap excursion (ss short: open,
* docs/notes/dcell-vcan-authority-ss.md); start-up <= 0.40 / 0.39 / 0.25 ns;
* stage delays equal to 0.03 ps; ring power at 4 GHz 1.72 / 1.19 / 2.66 mW.
* Before R2/R3 (Nsc 44 fins L=40n, vcan0 = vdd/2): 2.317-5.868 / 1.634-4.623 /
* 3.352-7.151 GHz, Kvco at 4 GHz 3.38 / 3.12 / 2.94 GHz/V with 0.16 of it at
* the window's foot, supply 14.9 / 27.5 / 15.9 %/V, vcan range 4.59 / 4.28 /
* 4.80 ps = 2.58 / 1.30 / 2.53 x 1.5 x the tap excursion.
* One cell's delay against vcan at tt, band 4 (benches/unit/dcell_vcan.sp,
* vcan0 from zq_vcref): 32.44, 31.36, 29.15, 26.32, 23.79, 22.21, 21.40 ps
* for vcan0 -0.15 .. +0.15 V in 0.05 V steps (osc: 32.45 / 26.31 / 21.40).
* Restart from the common-mode latched state (benches/unit/ring_latch.sp,
* band 15): 0.17 / 0.23 / 0.27 ns after release, before the kick, at tt / ss / ff.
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
Nsc vsn vc vss vss nmos_lvt L=80n nfin={34*k} delvtrand={mmsig*sqrt(2/(34*k))*agauss(0,1,1)} $ loop leg, L=80n: its gm keeps rising to the window's top at ff, where L=40n and 20n flatten (docs/notes/dcell-kvco-short-leg-top.md); 34 fins: ss overlap >= 25 % of its 8.5 % top band step
Npi vsn vc vdd vdd pmos_lvt L=40n nfin={20*k} delvtrand={mmsig*sqrt(2/(20*k))*agauss(0,1,1)} $ the loop leg's complement: sources into vsn while vc is low, so its gm fills the window's foot where Nsc is in weak inversion (R2); 20 fins to 34 of Nsc: Kvco flat within -16/+2 % at tt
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
