* zq_rdelay: the reference delay of the discriminator, on the quiet rail vdd.
*   Xtap: a unit zq_dcell (kick tied low) from ring stage 1 (inp/inn) to
*   tapp/tapn; it loads stage 1 exactly as the other stages are loaded.
*   Xd1*, Xd2*: two zq_dcell stages of weight 4 in series from the tap to
*   outp/outn, so outp/outn sit two stage delays (about a quarter period)
*   after the tap in every band.  Weight 4 divides the replica's own delay
*   noise by four against the ring's (DR-8).  Every cell carries the ring's
*   band, vc (the loop's filtered control vctrl_f), vtrk and vcan0.
*   Weight 4 is four cells in parallel (shared inputs and outputs), not m=4:
*   ngspice does not pass an X line's m to the OSDI FinFETs while it does
*   scale the ideal capacitors, so an m=4 cell ran about 2.7 times slower than four
*   parallel cells (benches/unit/dcell_mfactor.sp at tt; note
*   docs/notes/dcell-mfactor-osdi.md).  Each parallel cell draws its own
*   mismatch, as four real cells would.
.subckt zq_rdelay vdd vss inp inn tapp tapn outp outn vc vtrk vcan0 b0 b1 b2 b3
Xtap vdd vss inp inn tapp tapn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd1a vdd vss tapp tapn d1p d1n vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd1b vdd vss tapp tapn d1p d1n vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd1c vdd vss tapp tapn d1p d1n vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd1d vdd vss tapp tapn d1p d1n vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd2a vdd vss d1p d1n outp outn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd2b vdd vss d1p d1n outp outn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd2c vdd vss d1p d1n outp outn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd2d vdd vss d1p d1n outp outn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Cw_d1p d1p vss {cwire}
Cw_d1n d1n vss {cwire}
.ends zq_rdelay
