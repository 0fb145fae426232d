* zq_mixer: passive double-balanced mixer of the delay discriminator.
* The delayed tap (rfp/rfn, full swing 0..vdd) is turned into current by two
* series resistors; four transmission gates driven by the ring tap (lop/lon)
* commutate that current into the TIA's virtual grounds ifp/ifn (near vdd/2).
* Mean of i(ifp) - i(ifn) = 2 I0 (1 - 2 theta/pi), I0 = (vdd/2)/R, theta
* (0..pi) the phase of RF behind LO: zero in quadrature, and -2 I0 df/f for
* a ring that runs df/f fast against a fixed quarter-period replica (the
* phase across it grows by (pi/2) df/f).  In practice about 0.55 of that reaches the
* TIA (switch resistance, 15 ps edges).
* Sign: a fast tap (RF more than 90 degrees behind LO) pulls current out of
* ifp, so the TIA's outp - outn falls (benches/unit/mixer_tia.sp).
* Figures with zq_tia (tt / ss / ff): -1.43 / -0.95 / -2.18 mV of outp - outn
* per ps of accumulated tap timing error, the same within 0.04 % at +-1 and
* +-5 degrees (mixer_tia); power drawn from the RF driver 0.13 / 0.09 / 0.19 mW.
* Loads: each LO line drives 2 x 12 NMOS + 2 x 16 PMOS fins; each RF line one
* 1 k resistor to a node near vdd/2.
* Ports: lop lon rfp rfn ifp ifn vss
.subckt zq_mixer lop lon rfp rfn ifp ifn vss
* R = 1 k: I0 = 350 uA.  Hand estimate, not a simulation: the commutated
* thermal noise of the two resistors, referred to accumulated timing error
* through a 5 MHz high-pass, is about 0.7 ps rms (sqrt(2kTR)/(vdd/2) as
* fractional-frequency noise, integrated); it grows as sqrt(R), so a larger
* R would save current at the cost of the 0.8 ps path budget.
Rp rfp ap {1k*rfac}
Rn rfn an {1k*rfac}
N1 ifp lop ap vss nmos_lvt L=20n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ LO high: RF+ to IF+ (NMOS half of a transmission gate)
N5 ifp lon ap ap pmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ PMOS half: 16/12 fins match N1 at |Vgs| = vdd/2, so Ron is the same for either current direction (no rectified common-mode current); no vdd port, so its body is tied to its RF-side terminal, never more than I0 x Ron (~50 mV) from the other
N2 ifn lop an vss nmos_lvt L=20n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ LO high: RF- to IF-
N6 ifn lon an an pmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ PMOS half, as N5
N3 ifn lon ap vss nmos_lvt L=20n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ LO low: RF+ to IF-
N7 ifn lop ap ap pmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ PMOS half, as N5
N4 ifp lon an vss nmos_lvt L=20n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ LO low: RF- to IF+
N8 ifp lop an an pmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ PMOS half, as N5
* IF capacitors to ground (not across IF+/IF-): they absorb the 2f ripple the
* TIA cannot follow (if_ripple_mv in mixer_tia), and they also load the
* TIA's input common mode, whose loop through the cross-coupled feedback
* capacitors is positive.  225 fF against Cf = 263 fF sets the TIA's feedback
* factor near 0.5.
Cifp ifp vss {225f*cfac}
Cifn ifn vss {225f*cfac}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
.ends zq_mixer
