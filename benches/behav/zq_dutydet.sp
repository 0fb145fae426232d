* zq_dutydet, behavioural stand-in: inp and inn each averaged by 20 kohm, 1 pF;
* swap = 1 exchanges inp and inn (the output changes sign).
.subckt zq_dutydet vdd vss inp inn swap outp outn
Bw dw vss V=zqs(v(swap),vdd)
Bp xp vss V=(1-v(dw))*v(inp)+v(dw)*v(inn)
Bn xn vss V=(1-v(dw))*v(inn)+v(dw)*v(inp)
Rp xp outp 20k
Cp outp vss 1p
Rn xn outn 20k
Cn outn vss 1p
.ends
