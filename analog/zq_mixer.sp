* zq_mixer: passive double-balanced mixer of the delay discriminator.
* The delayed tap (rfp/rfn, full swing 0..vdd) is turned into current by two
* series resistors; four NMOS switches driven by the ring tap (lop/lon)
* commutate that current into the TIA's virtual grounds ifp/ifn (held at vdd/2).
* Mean differential current = I0 x (1 - 2 theta/pi), I0 = (vdd/2)/R, theta the
* phase between LO and RF: zero in quadrature, slope I0 x df/f for a ring that
* runs df/f fast against a quarter-period replica.
* Targets: with zq_tia, about 1.5 mV of differential TIA output per ps of
* accumulated tap timing error (benches/unit/mixer_tia.sp).
* Ports: lop lon rfp rfn ifp ifn vss
.subckt zq_mixer lop lon rfp rfn ifp ifn vss
* R = 1 k: I0 = 350 uA; the commutated thermal noise of the two resistors,
* referred to accumulated timing error above a 5 MHz high-pass, is about
* 0.7 ps rms (hand estimate, sqrt(2kTR)/(vdd/2) integrated); a larger R saves
* current and costs noise in proportion to sqrt(R).
Rp rfp ap {1k*rfac}
Rn rfn an {1k*rfac}
N1 ifp lop ap vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ LO high: RF+ to IF+; Vgs is only vdd/2, 16 fins keep Ron well under R
N2 ifn lop an vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ LO high: RF- to IF-; same size as N1 (balance)
N3 ifn lon ap vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ LO low: RF+ to IF-; same size (double balance)
N4 ifp lon an vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ LO low: RF- to IF+; same size (double balance)
* IF capacitors to ground (not across IF+/IF-): they absorb the 2f ripple the
* TIA cannot follow, and they also load the TIA's input common mode so that
* its common-mode loop through the feedback capacitors stays below unity gain.
Cifp ifp vss {400f*cfac}
Cifn ifn vss {400f*cfac}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
.ends zq_mixer
