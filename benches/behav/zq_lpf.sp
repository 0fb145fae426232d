* zq_lpf, behavioural stand-in: the same R and C as analog/zq_lpf.sp with an
* ideal hold switch (vctrl to vmid; the cell also ties C1 to vmid).
.subckt zq_lpf vctrl vctrl_f vmid hold vss
C2 vctrl vss {1.19p*cfac}
R1 vctrl n1 {6.7k*rfac}
C1 n1 vss {19p*cfac}
Rf vctrl vctrl_f {300k*rfac}
Cf vctrl_f vss {1.0p*cfac}
Shold vctrl vmid hold vss zqb_sw
.ends
