* zq_mixer: passive double-balanced mixer of the delay discriminator.
* The delayed tap (rfp/rfn, full swing 0..vdd) is turned into current by two
* series resistors; four transmission gates driven by the ring tap (lop/lon)
* commutate that current into the TIA's virtual grounds ifp/ifn (near vdd/2).
* Mean of i(ifp) - i(ifn) = 2 I0 (1 - 2 theta/pi), I0 = (vdd/2)/(R + Ron),
* theta (0..pi) the phase of RF behind LO: zero in quadrature, and
* -2 I0 df/f for a ring that runs df/f fast against a fixed quarter-period
* replica (the phase across it grows by (pi/2) df/f), less what the 15 ps
* edges take.
* Sign: a fast tap (RF more than 90 degrees behind LO) pulls current out of
* ifp, so the TIA's outp - outn falls (benches/unit/mixer_tia.sp).
* Figures with zq_tia (tt / ss / ff, benches/unit/mixer_tia.sp):
* -2.73 / -1.87 / -4.12 mV of outp - outn per ps of accumulated tap timing
* error (1.92 / 1.98 / 1.89 x the -1.43 / -0.95 / -2.18 of R = 1 k with
* 12 + 16-fin gates); the +-5 degree runs read 0.27 / 0.18 / 1.74 % less
* (there the TIA output moves 56 ps x conv in 1 ns, up to 0.23 V at ff);
* power drawn from the RF driver 0.25 / 0.18 / 0.36 mW; 2f ripple at the
* TIA inputs 99 / 64 / 158 mV and at its outputs 111 / 63 / 219 mV peak to
* peak (96 / 65 / 149 mV before); a switch PMOS's IF-side junction is
* forward biased by up to 0.31 / 0.28 / 0.33 V to its body while it is off
* (0.31 / 0.29 / 0.32 V before).
* Noise (benches/unit/path_noise.sp, 100 kHz-125 MHz, referred to timing at
* the I/Q cells at unity path gain): the two resistors 0.46 / 0.65 / 0.33 ps,
* the eight switches 0.35 / 0.53 / 0.24 ps rms (0.62 / 0.94 / 0.45 and
* 0.49 / 0.79 / 0.33 ps with R = 1 k and 12 + 16-fin gates).  Both are
* thermal noise of the series resistance R + Ron, 4kT/(R + Ron) as current
* against a signal current vdd/2/(R + Ron): the timing noise goes as
* sqrt(R + Ron) for the same edges, and the switches' share squared,
* Ron/R, puts Ron near 310 / 430 / 220 ohm.  At a conversion at most twice
* the earlier one (the VGA's room) the mixer alone stays above 0.8 ps at
* ss (docs/notes/path-noise-ss-floor.md).
* Loads: each LO line drives 2 x 24 NMOS + 2 x 32 PMOS fins; each RF line one
* 540 ohm resistor to a node near vdd/2.  The replica's tap-to-out against a
* quarter period with this mixer on the tap buffer and the replica
* (benches/unit/rdelay_quarter.sp): 0.987 / 1.039 / 0.943 in the 4.0 GHz band,
* 0.982-0.994 / 1.005-1.051 / 0.932-0.949 over all bands (0.995 / 1.047 /
* 0.950 and 0.990-1.000 / 1.015-1.059 / 0.937-0.956 with R = 1 k and
* 12 + 16-fin gates); the replica's supply with the RF drive 3.94 / 2.82 /
* 5.93 mW in that band (3.90 / 2.80 / 5.87 mW before).
* Ports: lop lon rfp rfn ifp ifn vss
.subckt zq_mixer lop lon rfp rfn ifp ifn vss
* R = 540 ohm (R + Ron about half of the earlier 1 k + 620 ohm at tt): the
* conversion near twice the earlier one at every corner (1.98 x at ss, the
* most the VGA keeps room for), halving the noise power of everything that
* enters as current
Rp rfp ap {540*rfac}
Rn rfn an {540*rfac}
N1 ifp lop ap vss nmos_lvt L=20n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ LO high: RF+ to IF+ (NMOS half of a transmission gate); 24 fins (twice the first cut) keep Ron below R, so R, not the switch, sets the conversion
N5 ifp lon ap ap pmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ PMOS half: 32/24 fins match N1 at |Vgs| = vdd/2, so Ron is the same for either current direction (no rectified common-mode current); no vdd port, so its body is tied to its RF-side terminal (jfwd_mv in mixer_tia)
N2 ifn lop an vss nmos_lvt L=20n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ LO high: RF- to IF-
N6 ifn lon an an pmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ PMOS half, as N5
N3 ifn lon ap vss nmos_lvt L=20n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ LO low: RF+ to IF-
N7 ifn lop ap ap pmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ PMOS half, as N5
N4 ifp lon an vss nmos_lvt L=20n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ LO low: RF- to IF+
N8 ifp lop an an pmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ PMOS half, as N5
* IF capacitors to ground (not across IF+/IF-): they absorb the 2f ripple the
* TIA cannot follow (if_ripple_mv, out_ripple_mv in mixer_tia), and they also
* load the TIA's input common mode, whose loop through the cross-coupled
* feedback capacitors is positive.  450 fF (twice the first 225 fF): with the
* doubled mixer current, 225 fF left 198 / 113 / 356 mV of ripple at the
* TIA's outputs and a 5.2 / 4.5 / 5.7 dB bump near 8 GHz (out_ripple_mv in
* mixer_tia, hf_peak_tia_db in canc_ac, both run with 225 fF); 450 fF costs
* 0.6 / 1.0 / 0.4 degrees of the path's phase at 100 MHz against 225 fF
* (canc_ac) and sets the TIA's feedback factor near 263/(263 + 450) = 0.37
* (docs/notes/zq_tia-output-ripple.md).
Cifp ifp vss {450f*cfac}
Cifn ifn vss {450f*cfac}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
.ends zq_mixer
