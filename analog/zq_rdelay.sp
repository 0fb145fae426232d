* zq_rdelay: the reference delay of the discriminator, on the quiet rail vdd.
*   Xtap: a unit zq_dcell (k=1, kick tied low) from ring stage 1 (inp/inn) to
*   tapp/tapn; it loads stage 1 exactly as the other stages are loaded.
*   Xd1, Xd2: two zq_dcell with k=4 (four times every fin count and every
*   band capacitor) in series from the tap to outp/outn, so outp/outn sit two
*   stage delays, a quarter period, after the tap in every band.  k=4 divides
*   the replica's own delay noise by four against the ring's (DR-8).  Every
*   cell carries the ring's band, vc (the loop's filtered control vctrl_f),
*   vtrk and vcan0 (from zq_vcref in zq_core).  3 cells, 66 devices (the four-parallel-cell version had
*   198: ngspice's m= does not reach the OSDI FinFETs, note
*   docs/notes/dcell-mfactor-osdi.md).
*   Equal relative loads: a ring stage drives the next stage and one k=1 load
*   cell, two k=1 inputs.  Xd1 drives Xd2 (one k=4 input) and Cp1; Xd2 drives
*   zq_mixer's RF ports (outside) and Cp2.  Delay matching with a ring-like
*   input edge (benches/unit/rdelay_pads.sp, band 4) gives one k=1 input =
*   11.4 fF at tt (9.7 at ss, 14.3 at ff) and mixer + 100 fF = two k=4 inputs
*   (88 / 123 fF at ss / ff), i.e. Cp1 = 45.6 fF, Cp2 = 100 fF.  In the
*   replica the tap buffer (k=1 driving a k=4 input and the mixer's LO) gives
*   Xd1 an edge twice as slow as a ring stage's, which alone stands for about
*   one k=4 input of load: so Cp1 = 6.5 fF and Cp2 = 120 fF, trimmed on the
*   whole replica at tt (docs/notes/rdelay-tap-slew.md).
*   After review R2/R3 (zq_dcell with the Npi loop leg, vcan0 from zq_vcref),
*   benches/unit/rdelay_quarter.sp, tap-to-out / T/4 in its bands nearest
*   3.5 / 4.0 / 4.5 GHz: tt 0.994 / 0.995 / 0.997 (bands 7 / 5 / 3), every
*   band 0.990-1.000; ss 1.044 / 1.047 / 1.059 (bands 3 / 2 / 0), every band
*   1.015-1.059; ff 0.954 / 0.950 / 0.948 (bands 14 / 10 / 7), every band
*   0.937-0.956 (ss and ff at or past +-5 % as before: open, same cause);
*   replica power 3.79-3.98 / 2.67-2.85 / 5.80-5.92 mW.  The first cut's:
*   Measured (benches/unit/rdelay_quarter.sp, ring and loads, mixer on the
*   outputs, tap-to-out / T/4 at the logic's 4.0 GHz band): tt 0.998 (band 4,
*   4.04 GHz), 1.001 at 4.56 GHz (band 2), 0.998 at 3.46 GHz (band 7), every
*   band 0.994-1.004; ss 1.061 (band 0, 4.20 GHz), ff 0.954 (band 11,
*   4.07 GHz).  The first stage tracks (0.99-1.00 / 0.98 of T/8 at ss / ff);
*   the second does not (1.13 / 0.92): most of its load is ideal capacitance,
*   which spreads with cfac (1.1 / 0.9) while a transistor input spreads the
*   other way (0.85 / 1.25).  ss misses the +-5 % target: open, see
*   docs/notes/rdelay-ideal-pads-corners.md.  Replica power from vdd
*   (including the mixer's RF current) 3.58 / 2.41 / 5.74 mW.
.subckt zq_rdelay vdd vss inp inn tapp tapn outp outn vc vtrk vcan0 b0 b1 b2 b3
Xtap vdd vss inp inn tapp tapn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd1 vdd vss tapp tapn d1p d1n vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell k=4
Xd2 vdd vss d1p d1n outp outn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell k=4
Cp1p d1p vss {6.5f*cfac} $ one k=4 input (45.6 fF) less what the tap's slow edge already adds to Xd1
Cp1n d1n vss {6.5f*cfac} $ as Cp1p
Cp2p outp vss {120f*cfac} $ with the mixer's RF port, two k=4 inputs (100 fF), plus 20 fF for Xd1's faster output edge
Cp2n outn vss {120f*cfac} $ as Cp2p
Cw_d1p d1p vss {cwire}
Cw_d1n d1n vss {cwire}
.ends zq_rdelay
