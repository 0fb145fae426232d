* zq_lpf, behavioural stand-in: the same R and C as analog/zq_lpf.sp with an
* ideal hold switch (vctrl to vmid; the cell also ties C1 to vmid).
.subckt zq_lpf vctrl vctrl_f vmid hold vss
C2 vctrl vss {0.71p*cfac}
R1 vctrl n1 {11.2k*rfac}
C1 n1 vss {11.4p*cfac}
Rf vctrl vctrl_f {200k*rfac}
Cf vctrl_f vss {1.6p*cfac}
Shold vctrl vmid hold vss zqb_sw
.ends
