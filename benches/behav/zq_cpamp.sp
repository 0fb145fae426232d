* zq_cpamp, behavioural stand-in: an ideal unity-gain buffer.
.subckt zq_cpamp vdd vss inp out nb
Ebuf out vss inp vss 1
.ends
