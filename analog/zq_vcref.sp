* zq_vcref: vcan0, the rest level of every zq_dcell's vcan leg (ring, divider
* buffer, replica, and zq_vga's reference), derived from the bias and filtered
* below 1 MHz (design review, R3).
*   vcan0 = nb, the gate of the 10 uA bias unit (a diode voltage at the
*   constant-gm current: 0.369 / 0.377 / 0.364 V at tt / ss / ff), through
*   Rv, Cv: pole 0.40 MHz at tt (0.30 at ss, 0.55 at ff), so neither nb's
*   noise and vdd content above the pole nor the ring's kick-back through the
*   legs' gate-drain charge reach the other side.  Only gates and zq_vga's Ro
*   (AC current only) hang on vcan0, so Rv drops nothing at DC.
*   hold = vdd (start and band search): Nsw shorts Rv, vcan0 settles with
*   Ron x Cv (tens of ns), so band search counts with vcan0 at its level;
*   hold = 0 (lock): filtered.  The level tracks the process (higher at ss,
*   where the ring is slow): the first cut's vdd/2 divider left ss without
*   4.5 GHz once the loop leg was linearised.
*   vdd through nb (settled, static): nb moves 0.11 / 0.21 / 0.08 V per V of
*   vdd; within the loop's bandwidth the loop removes that, above the pole
*   the filter does (benches/osc.py prints both figures).
* Measured (benches/unit/bias_vcref.sp, tt / ss / ff): vcan0 = nb = 0.3693 /
* 0.3771 / 0.3644 V (vcan0 - nb below 5 uV); pole 386 / 293 / 535 kHz;
* |d vcan0 / d vdd| 0.113 / 0.212 / 0.083 at 1 kHz, 0.037 / 0.055 / 0.037 at
* 1 MHz; from 0 V to within 1 mV of nb in 16 / 26 / 10 ns in hold (2.6 /
* 3.5 / 1.9 us without).  Ring (benches/osc.py, 4.0 GHz band): vdd -4.3 /
* -3.3 / -4.3 %/V within 4 ns of a step, 36.7 / 56.8 / 23.9 %/V settled.
* Ports: nb hold vcan0 vss.  1 device.
.subckt zq_vcref nb hold vcan0 vss
Rv nb vcan0 {400k*rfac}
Cv vcan0 vss {1p*cfac}
Nsw nb hold vcan0 vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ shorts Rv in hold: vgs only vdd - nb (0.29 V at ss), so 16 fins keep Ron x Cv near 10-50 ns
.ends zq_vcref
