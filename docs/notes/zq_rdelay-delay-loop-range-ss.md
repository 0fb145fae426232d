# zq_rdelay: with the slow delay loop, ss sat at the top of vrep's range

**What failed.** First cut of the delay loop (design review S1): zq_oscan's
integrator drives vrep, the vcan legs of the replica's two k=4 cells, with
the replica's padding unchanged (Cp2 = 120 fF). benches/unit/replica_loop_rf.sp
put the mixer's null (vrep - vcan0 where its mean current crosses zero) at
+2.5 / +3.1 / +3.2 / +4.4 mV at tt (bands 7 / 5 / 4 / 3), -12.2 to -15.7 mV
at ff (bands 14 / 13 / 10 / 9 / 7 / 6), but +27 / +30 / +39 mV at ss
(bands 3 / 2 / 0) and +43 / +46 / +57 mV there with the quiet rail 5 % low.
The cells' fast side is compressive at ss: in band 0 with the rail 5 % low the
mixer current rose only 0.24 uA per mV above the null (-2.1 uA at +50 mV,
+9.6 uA at +100 mV), so about 16 uA of mismatch (3 x the 5.5 uA sigma of the
design review) needed vrep about 0.13 V over vcan0, all of what the
integrator holds within 1 mV of its null at ss (0.54 V at the nominal rail
in benches/unit/canc_ac.sp, less at 5 % low) and more than two thirds of it.

**Cause.** The replica rests long at ss (1.044-1.059 of T/4 with 120 fF,
docs/notes/rdelay-ideal-pads-corners.md: the ideal padding spreads with
cfac the other way from a transistor load), so at ss the loop works on the
cells' fast side, where a vcan leg adds less and less; at ff it works on
the slow side, which has authority to spare.

**Fix.** Cp2 = 90 fF: the replica rests shorter at every corner (tap-to-out
at vrep = vcan0: 0.953-0.958 / 0.991-0.994 / 0.915-0.932 of T/4 at tt / ss /
ff), so the ss null sits near vcan0 and tt and ff move onto the slow side.
replica_loop_rf with 90 fF: nulls -10.0 to -11.5 mV (tt), +2.2 to +4.2 mV
(ss), -21.0 to -26.6 mV (ff); with the quiet rail 5 % low the ss nulls are
+12.6 to +13.9 mV, where the slope is still 0.49-0.53 uA/mV. With 20 seeds
(benches/unit/replica_loop_mm.sp) the worst need upward, at ss, is about
+30 mV over vcan0 against 0.124 V to the top of vrep's range (within 1 mV
at the TIA's output, rail 5 % low, benches/unit/canc_ac.sp): a quarter of
it. The figures for every corner are in zq_oscan's header.
