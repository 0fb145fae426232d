* zq_trk, behavioural stand-in: ideal gm-C integrator of vctrl - vmid,
* 1 uS into 10 pF (16 kHz unity gain), clamped to 0.05 .. vdd-0.05, held at
* vmid while hold = 1.
.subckt zq_trk vdd vss vctrl vmid hold vtrk nb
Bi vss vtrk I=(1-zqs(v(hold),vdd))*1u*(v(vctrl)-v(vmid))*(1-zqs(v(vtrk),2*vdd-0.1)*zqs(v(vctrl),2*v(vmid)))*(1-(1-zqs(v(vtrk)+vdd/2-0.05,vdd))*(1-zqs(v(vctrl),2*v(vmid))))
Ct vtrk vss 10p
Shold vtrk vmid hold vss zqb_sw
.ends
