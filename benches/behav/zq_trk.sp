* zq_trk, behavioural stand-in: ideal gm-C integrator of vctrl - vmid,
* 1 uS into 10 pF (16 kHz unity gain), clamped to 0.05 .. vdd-0.05, held at
* vmid while hold = 1 by a 1 mS transconductance (10 ns on 10 pF) that reads
* vmid without loading it: an ideal switch from vtrk's 10 pF to vmid (100 kohm,
* 2 pF in zq_core) took microseconds to settle (docs/notes/behav-vmid-settling.md).
* hi and lo: 1 while vtrk is above 0.843 vdd / below 0.157 vdd (the cell's
* ladder: 10 % of the 0.05 .. vdd-0.05 range inside each end), smooth steps.
.subckt zq_trk vdd vss vctrl vmid hold vtrk nb hi lo
Bi vss vtrk I=(1-zqs(v(hold),vdd))*1u*(v(vctrl)-v(vmid))*(1-zqs(v(vtrk),2*vdd-0.1)*zqs(v(vctrl),2*v(vmid)))*(1-(1-zqs(v(vtrk)+vdd/2-0.05,vdd))*(1-zqs(v(vctrl),2*v(vmid))))
Bh vss vtrk I=zqs(v(hold),vdd)*1m*(v(vmid)-v(vtrk))
Ct vtrk vss 10p
Bhi hi vss V=v(vdd)*zqt(v(vtrk),v(vdd),0.843)
Blo lo vss V=v(vdd)*(1-zqt(v(vtrk),v(vdd),0.157))
.ends
