* zq_vcref: vcan0, the rest level of every vcan leg, from nb filtered and buffered: it must be stiff, or what hangs on it (the replica loop's references, the VGA's rest network) drags the ring.
.subckt zq_vcref nb hold vcan0 vss vdd
* filter: nb through Rv, Cv (pole about 0.4 MHz), shorted in hold so that
* band search counts with vcan0 at its level
Rv nb nf {400k*rfac}
Cv nf vss {1p*cfac}
Nsw nb hold nf vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ shorts Rv in hold: vgs only vdd - nb, so 16 fins keep Ron x Cv near 10-50 ns
* unity-gain follower: NMOS pair, PMOS mirror, output on Cout (its dominant pole)
Ni1 a nf s vss nmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ + input; 64 fins in weak inversion: low Vgs, so s keeps the tail near saturation at ss, and about 2.7 mV sigma a device
Ni2 vcan0 vcan0 s vss nmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ - input on the output: unity feedback
Np1 a a vdd vdd pmos_lvt L=160n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ mirror diode, 48 fins: its low Vsg puts a near vcan0 at every corner, so the pair's drains match (16 fins left a 60 mV lower and vcan0 2.5 mV under nb at ss)
Np2 vcan0 a vdd vdd pmos_lvt L=160n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ mirror output: sources up to the tail's current into vcan0
Nt s nb vss vss nmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ four bias units, 40 uA: slews Cout 0.37 V in about 30 ns at start
Cout vcan0 vss {3p*cfac} $ dominant pole (gm / Cout near 30 MHz); takes the ring legs' kick-back
Cw_nf nf vss {cwire}
Cw_a a vss {cwire}
Cw_s s vss {cwire}
.ends zq_vcref
