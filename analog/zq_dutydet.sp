* zq_dutydet: duty detector on a buffer's complementary outputs (I and Ib).
* One inverter per input isolates the PHY's clock net from the averaging
* resistor; each inverter output is averaged by R1-C1-R2-C2:
*   outp = RC(not inn) = vdd D,  outn = RC(not inp) = vdd (1 - D)
*   outp - outn = vdd (2 D - 1): 14 mV per 1 % of duty at 0.7 V, zero at 50 %.
* Both sides are the same inverter and the same RC, so the inverters' rise/fall
* asymmetry and output resistance cancel in the difference.  Common mode vdd/2,
* the comparator's (sacomp_res).  Measured by benches/unit/dutydet_lin.sp.
* Devices: 4 (budget 12).
.subckt zq_dutydet vdd vss inp inn outp outn
Npa fa inp vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ 2 fins: about 3 k against the 20 k resistor; 0.2 fF on the clock net
Nna fa inp vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as the PMOS; same inverter on both sides
Npb fb inn vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ mirror of side a
Nnb fb inn vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ mirror of side a
R1a fa ra {50k*rfac} $ 50 k: ten times the inverter's output resistance; what is left cancels at 50 %
C1a ra vss {20f*cfac} $ first pole 1 ns
R2a ra outn {30k*rfac} $ second section
C2a outn vss {100f*cfac} $ 3 ns; slowest mode about 9 ns (settles to 0.1 % in about 60 ns); ripple at 4.5 GHz about 0.2 mV
R1b fb rb {50k*rfac} $ as side a
C1b rb vss {20f*cfac} $ as side a
R2b rb outp {30k*rfac} $ as side a
C2b outp vss {100f*cfac} $ as side a
Cw_fa fa vss {cwire}
Cw_fb fb vss {cwire}
Cw_ra ra vss {cwire}
Cw_rb rb vss {cwire}
.ends zq_dutydet
