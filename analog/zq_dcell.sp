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
*   (DR-9); a matching off device sits on outn so both outputs carry the same
*   capacitance.
*   22 devices (budget 24).
*
* Measured by benches/osc.py (range, overlap, temperature hold, supply
* sensitivity, Kvco, vtrk range, stage delays, start-up, delay against vcan),
* benches/unit/dcell_vcan.sp (delay against vcan) and
* benches/unit/ring_latch.sp (restart from the common-mode latched state).
* Figures are in docs/notes/ and the osc bench's output; none are quoted here
* without the deck that measured them.
.subckt zq_dcell vdd vss inp inn outp outn vc vtrk vcan kick b0 b1 b2 b3
* signal inverters and latch at twice the minimum length: the ring has speed to
* spare (band 0 reaches 5.5 GHz and more at tt), and flicker noise falls with length
Npa outn inp vdd vdd pmos_lvt L=40n nfin=36 delvtrand={mmsig*sqrt(2/36)*agauss(0,1,1)} $ weak pull-up (a quarter of the NMOS): the latch PMOS carry the rise, so it follows the starved fall
Nna outn inp vsn vss nmos_lvt L=40n nfin=162 delvtrand={mmsig*sqrt(2/162)*agauss(0,1,1)} $ pull-down into vsn, wide so the legs set the current even on a slow input edge (vcan authority of one cell)
Npb outp inn vdd vdd pmos_lvt L=40n nfin=36 delvtrand={mmsig*sqrt(2/36)*agauss(0,1,1)} $ mirror of Npa
Nnb outp inn vsn vss nmos_lvt L=40n nfin=162 delvtrand={mmsig*sqrt(2/162)*agauss(0,1,1)} $ mirror of Nna
* cross-coupled latch: PMOS as strong as the signal NMOS makes p = n unstable (DR-9)
Nplp outp outn vdd vdd pmos_lvt L=40n nfin=108 delvtrand={mmsig*sqrt(2/108)*agauss(0,1,1)} $ latch pull-up of outp, driven by the falling outn; 2/3 of the signal NMOS
Nnlp outp outn vsn vss nmos_lvt L=40n nfin=36 delvtrand={mmsig*sqrt(2/36)*agauss(0,1,1)} $ latch pull-down, a third: holds the low side
Npln outn outp vdd vdd pmos_lvt L=40n nfin=108 delvtrand={mmsig*sqrt(2/108)*agauss(0,1,1)} $ latch pull-up of outn
Nnln outn outp vsn vss nmos_lvt L=40n nfin=36 delvtrand={mmsig*sqrt(2/36)*agauss(0,1,1)} $ latch pull-down
* starving legs, vsn to vss, twice the minimum length for flicker noise
Nsf vsn vdd vss vss nmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ fixed always-on part: the ring runs with every control at 0
Nsc vsn vc vss vss nmos_lvt L=40n nfin=44 delvtrand={mmsig*sqrt(2/44)*agauss(0,1,1)} $ loop leg: band half-span >= half a step + 2.6 %, Kvco near 1.5-2 GHz/V
Nst vsn vtrk vss vss nmos_lvt L=40n nfin=134 delvtrand={mmsig*sqrt(2/134)*agauss(0,1,1)} $ tracking leg: +-18 % of frequency at the vtrk range ends
Nsv vsn vcan vss vss nmos_lvt L=40n nfin=182 delvtrand={mmsig*sqrt(2/182)*agauss(0,1,1)} $ cancellation leg, the strongest: delay authority >= 1.5 x the ripple excursion
Cw_vsn vsn vss {cwire}
* band bank, binary, 3.9 fF unit: bands 4 to 8 % apart, wide enough that ss (105 C)
* and ff (0 C) both cover 3.5 to 4.5 GHz; switch on-resistance x C <= 2 ps
Nb0p xp0 b0 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ switch, bit 0
Nb0n xn0 b0 vss vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ switch, bit 0
Nb1p xp1 b1 vss vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ switch, bit 1
Nb1n xn1 b1 vss vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ switch, bit 1
Nb2p xp2 b2 vss vss nmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ switch, bit 2
Nb2n xn2 b2 vss vss nmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ switch, bit 2
Nb3p xp3 b3 vss vss nmos_lvt L=20n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ switch, bit 3
Nb3n xn3 b3 vss vss nmos_lvt L=20n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ switch, bit 3
C0p outp xp0 {3.9f*cfac}
C0n outn xn0 {3.9f*cfac}
C1p outp xp1 {7.8f*cfac}
C1n outn xn1 {7.8f*cfac}
C2p outp xp2 {15.6f*cfac}
C2n outn xn2 {15.6f*cfac}
C3p outp xp3 {31.2f*cfac}
C3n outn xn3 {31.2f*cfac}
Cw_xp0 xp0 vss {cwire}
Cw_xn0 xn0 vss {cwire}
Cw_xp1 xp1 vss {cwire}
Cw_xn1 xn1 vss {cwire}
Cw_xp2 xp2 vss {cwire}
Cw_xn2 xn2 vss {cwire}
Cw_xp3 xp3 vss {cwire}
Cw_xn3 xn3 vss {cwire}
* start-up kick and its matching dummy
Nk outp kick vss vss nmos_lvt L=20n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ kick: a twelfth of the pull-up, enough to tip the latch
Nkd outn vss vss vss nmos_lvt L=20n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ off dummy: outn carries the kick device capacitance too
.ends zq_dcell
