# zq_tia: differential loop peaked at a few GHz and GBW fell short at ss

**What failed.** (1) First cut, stage 1 with 16 fins and Cc = 100 fF:
GBW 1.2 GHz at tt and 0.70 GHz at ss (benches/unit/tia_ac.sp), under the
2 GHz target. (2) With Cf = 467 fF and IF capacitors of 400 fF, the
response from mixer current to the TIA output, normalised to the ideal
integrator, rose 6-8 dB near 2.8 GHz (canc_ac, hf_peak_tia_db) and 4.6-7 dB
at vcan (hf_peak_db): too little phase margin.

**Cause.** (1) gm1 too low for the Miller capacitor. (2) The output stage
drives Cf in series with the IF capacitor (about 220 fF); with gm2 = 3 mS its
pole sat near the loop's unity gain (about 2.5 GHz). Larger Cc lowered the
loop bandwidth but not the bump, and cost phase at 100 MHz.

**Fix.** Stage 1 at 28, then 56 fins (GBW 2.4 GHz at ss); stage 2 at 64/90
fins; after the mixer change Cf = 263 fF and 225 fF IF capacitors (half the
load, same feedback factor); Cc = 60 fF with Rz = 1 k (a left-half-plane
zero). The bump at the TIA output is about 2-3 dB at 3 GHz, but the response
at vcan peaks by 0.05 / 0.02 / 0.33 dB and its phase at 100 MHz is within
10.0 / 13.8 / 8.0 degrees of the ideal (canc_ac at tt / ss / ff, final
design).
