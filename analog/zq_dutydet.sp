* zq_dutydet: duty detector on a buffer's complementary outputs (I and Ib).
* One inverter per input (behind the swap mux) isolates the PHY's clock net from the averaging
* resistor; each inverter output is averaged by R1-C1-R2-C2:
*   outp = RC(not inn) = vdd D,  outn = RC(not inp) = vdd (1 - D)
*   outp - outn = vdd (2 D - 1): 14 mV per 1 % of duty at 0.7 V, zero at 50 %.
* Both sides are the same inverter and the same RC, so the inverters' rise/fall
* asymmetry and output resistance cancel in the difference.  Common mode vdd/2,
* the comparator's (sacomp_res).
* swap = 1 exchanges inp and inn in front of the inverters (a transmission-gate
* 2:1 mux on each inverter input), so each half (inverter, RC, output) stays
* where it is and the signal changes sign: outp - outn = -vdd (2 D - 1) + (the
* halves' own offset).  The logic's straight and swapped searches (comparator
* swapped too) average out the detector's mismatch with the comparator's (DR-6,
* review of the first landing R7).
* Measured by benches/unit/dutydet_lin.sp (transfer, straight): -28.3 / -26.9 / -29.7 mV
* at 48 % and +28.3 / +26.7 / +29.7 mV at 52 % at tt / ss / ff, 0.02 % of duty or less
* from vdd (2 D - 1); power 5.4 / 4.1 / 7.4 uW at 4.5 GHz.  benches/unit/dutydet_swap.sp
* (mismatch on, seed 11, three copies at 50 %): offsets -0.31, -2.25, +3.35 mV straight
* at tt, 0.002, 0.04, 0.09 mV left after the straight-and-swapped average (ss: at most
* 0.33 mV from 3.78; ff: at most 0.33 mV from 3.27), i.e. 0.025 % of duty or less;
* a 48 % input reads -29.0 straight and +27.2 swapped at tt (-28.1 averaged).
* Devices: 14.
.subckt zq_dutydet vdd vss inp inn swap outp outn
Nswp swb swap vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ swap inverter, static control line: minimum size
Nswn swb swap vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ swap inverter
* input muxes: xa (inverter a) = inp while swap = 0, inn while swap = 1; xb the other
Nmasn xa swb inp vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ 2 fins: about 3 kohm into the inverter's 4 fins, a ps or two; equal in both muxes
Nmasp xa swap inp vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ pmos of the straight gate
Nmawn xa swap inn vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ swapped gate, same size
Nmawp xa swb inn vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ pmos of the swapped gate
Nmbsn xb swb inn vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as mux a (each input meets two gates: equal clock loads)
Nmbsp xb swap inn vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as mux a
Nmbwn xb swap inp vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as mux a
Nmbwp xb swb inp vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as mux a
Npa fa xa vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ 2 fins: about 3 k against the 20 k resistor; 0.2 fF on the clock net
Nna fa xa vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as the PMOS; same inverter on both sides
Npb fb xb vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ mirror of side a
Nnb fb xb vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ mirror of side a
R1a fa ra {50k*rfac} $ 50 k: ten times the inverter's output resistance; what is left cancels at 50 %
C1a ra vss {20f*cfac} $ first pole 1 ns
R2a ra outn {30k*rfac} $ second section
C2a outn vss {100f*cfac} $ 3 ns; slowest mode about 9 ns (settles to 0.1 % in about 60 ns); ripple at 4.5 GHz about 0.2 mV
R1b fb rb {50k*rfac} $ as side a
C1b rb vss {20f*cfac} $ as side a
R2b rb outp {30k*rfac} $ as side a
C2b outp vss {100f*cfac} $ as side a
Cw_swb swb vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_fa fa vss {cwire}
Cw_fb fb vss {cwire}
Cw_ra ra vss {cwire}
Cw_rb rb vss {cwire}
.ends zq_dutydet
