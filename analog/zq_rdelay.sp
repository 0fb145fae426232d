* zq_rdelay: the reference delay of the discriminator, on the quiet rail vdd.
*   Xtap: a unit zq_dcell (k=1, kick tied low) from ring stage 1 (inp/inn) to
*   tapp/tapn; it loads stage 1 exactly as the other stages are loaded, so
*   its vcan stays at vcan0 like theirs.
*   Xd1, Xd2: two zq_dcell with k=4 (four times every fin count and every
*   band capacitor) in series from the tap to outp/outn, two stage delays
*   after the tap in every band.  k=4 divides the replica's own delay noise
*   by four against the ring's (DR-8).  Both carry the ring's band, vc (the
*   loop's filtered control vctrl_f) and vtrk; their vcan legs take vrep,
*   the output of zq_oscan's slow integrator (design review S1): vrep holds
*   the replica where the mixer's mean current is zero, whatever the
*   corner, band, quiet rail or mismatch.  3 cells, 66 devices (ngspice's m=
*   does not reach the OSDI FinFETs: docs/notes/dcell-mfactor-osdi.md).
*   Loads: Xd1 drives Xd2 (one k=4 input) and Cp1 (6.5 fF: with the tap
*   buffer's slow edge, one k=4 input, docs/notes/rdelay-tap-slew.md); Xd2
*   drives zq_mixer's RF ports (outside) and Cp2 = 90 fF, which leaves the
*   replica 4-9 % short of T/4 at rest at tt and ff and about 1 % at ss,
*   so the delay loop's needs sit inside vrep's range at every corner
*   (120 fF left ss at the top of it: docs/notes/zq_rdelay-delay-loop-range-ss.md).
* Measured by benches/unit/replica_loop_rf.sp (ring and loads, this cell on
* stage 1, zq_mixer with its outputs held at vdd/2, vc and vtrk at vmid,
* vrep = vcan0 + an offset), in the bands that 3.5 / 4.0 / 4.5 GHz select,
* tt 7, 5, 4, 3; ss 3, 2, 0; ff 14, 13, 10, 9, 7, 6:
*   tap-to-out / T/4 at vrep = vcan0: 0.953-0.958 / 0.991-0.994 /
*   0.915-0.932 at tt / ss / ff;
*   the mixer's null (its mean current zero) at vrep - vcan0 = -10.0, -10.8,
*   -11.5, -11.3 mV (tt); +2.2, +2.4, +4.2 mV (ss); -21.0, -21.6, -23.7,
*   -24.4, -25.4, -26.6 mV (ff), with tap-to-out there 0.980-0.986 of T/4
*   (the mixer's null sits short of the quarter); the slopes there: mixer
*   current 1.10-1.13 / 0.61-0.67 / 1.42-1.45 uA per mV of vrep, replica
*   delay -150 to -194 / -112 to -154 / -135 to -183 ps/V (both cells);
*   the quiet rail +-5 % and the need with mismatch: zq_oscan's header;
*   with every vcan leg of the two cells off (vrep - vcan0 = -0.36 V, about
*   0 V) tap-to-out is 1.34-1.37 / 1.46-1.49 / 1.21-1.25 of T/4 and the
*   mixer's current -100 to -136 uA: short of the next null at 3 T/4 (no
*   alias from a start at 0 V), and the current drives vrep up;
*   the cells' delay is not linear in vrep: tap-to-out (ps) and the mixer's
*   mean current (uA) in the 4.0 GHz band at vrep - vcan0 = -0.36, -0.1,
*   -0.05, 0, +0.05, +0.1, +0.2 V:
*     tt band 5:  86.36 79.70 70.45 61.09 54.27 50.53 47.59 ps;
*                 -127.5 -102.1 -48.5 +12.1 +55.7 +79.0 +97.5 uA
*     ss band 2:  95.08 82.67 72.49 63.77 58.34 55.50 52.95 ps;
*                 -105.0 -82.2 -41.3 -1.6 +23.2 +36.1 +48.0 uA
*     ff band 10: 77.48 73.50 66.50 58.49 52.04 48.15 45.16 ps;
*                 -129.4 -99.5 -39.1 +33.8 +91.8 +125.8 +152.2 uA
*   k=4 against k=1: the first k=4 stage (tap to d1) at tt, band 4, 32.86 /
*   30.03 / 27.56 ps at vrep - vcan0 = -0.05 / 0 / +0.05 V, -57 / -49 ps/V;
*   one k=1 cell in the ring's band 4 (benches/unit/dcell_vcan.sp) 29.15 /
*   26.32 / 23.79 ps, -57 / -51 ps/V: the same ps/V.  The second stage,
*   whose load is mostly Cp2 and the mixer, moves more: 33.66 / 27.73 /
*   23.81 ps, -119 / -78 ps/V.
.subckt zq_rdelay vdd vss inp inn tapp tapn outp outn vc vtrk vcan0 vrep b0 b1 b2 b3
Xtap vdd vss inp inn tapp tapn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd1 vdd vss tapp tapn d1p d1n vc vtrk vrep vss b0 b1 b2 b3 zq_dcell k=4
Xd2 vdd vss d1p d1n outp outn vc vtrk vrep vss b0 b1 b2 b3 zq_dcell k=4
Cp1p d1p vss {6.5f*cfac} $ one k=4 input (45.6 fF) less what the tap's slow edge already adds to Xd1
Cp1n d1n vss {6.5f*cfac} $ as Cp1p
Cp2p outp vss {90f*cfac} $ with the mixer's RF port: the second stage as long as the first at ss; the replica rests 4-5 % short of T/4 at tt, so the delay loop's worst needs (ss up, ff down) sit inside vrep's range (120 fF left ss at its top)
Cp2n outn vss {90f*cfac} $ as Cp2p
Cw_d1p d1p vss {cwire}
Cw_d1n d1n vss {cwire}
.ends zq_rdelay
