* zq_rdelay, behavioural stand-in: the tap copied, and the tap delayed by a
* quarter period at 4.0 GHz (62.5 ps) on matched lossless lines.
.subckt zq_rdelay vdd vss inp inn tapp tapn outp outn vc vtrk vcan0 b0 b1 b2 b3
Etp tapp vss inp vss 1
Etn tapn vss inn vss 1
Edp dp vss inp vss 2
Edn dn vss inn vss 2
Rsp dp lp 50
Rsn dn ln 50
Tp lp vss op vss Z0=50 TD=62.5p
Tn ln vss on vss Z0=50 TD=62.5p
Rlp op vss 50
Rln on vss 50
Eop outp vss op vss 1
Eon outn vss on vss 1
.ends
