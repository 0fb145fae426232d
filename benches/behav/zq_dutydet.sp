* zq_dutydet, behavioural stand-in: inp and inn each averaged by 20 kohm, 1 pF.
.subckt zq_dutydet vdd vss inp inn outp outn
Rp inp outp 20k
Cp outp vss 1p
Rn inn outn 20k
Cn outn vss 1p
.ends
