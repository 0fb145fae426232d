* zq_dcell (sizing draft)
.subckt zq_dcell vdd vss inp inn outp outn vc vtrk vcan kick b0 b1 b2 b3
Npa outn inp vdd vdd pmos_lvt L=40n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ x
Nna outn inp vsn vss nmos_lvt L=40n nfin=72 delvtrand={mmsig*sqrt(2/72)*agauss(0,1,1)} $ x
Npb outp inn vdd vdd pmos_lvt L=40n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ x
Nnb outp inn vsn vss nmos_lvt L=40n nfin=72 delvtrand={mmsig*sqrt(2/72)*agauss(0,1,1)} $ x
Nplp outp outn vdd vdd pmos_lvt L=40n nfin=72 delvtrand={mmsig*sqrt(2/72)*agauss(0,1,1)} $ x
Nnlp outp outn vsn vss nmos_lvt L=40n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ x
Npln outn outp vdd vdd pmos_lvt L=40n nfin=72 delvtrand={mmsig*sqrt(2/72)*agauss(0,1,1)} $ x
Nnln outn outp vsn vss nmos_lvt L=40n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ x
Nsf vsn vdd vss vss nmos_lvt L=40n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ x
Nsc vsn vc vss vss nmos_lvt L=40n nfin=36 delvtrand={mmsig*sqrt(2/36)*agauss(0,1,1)} $ x
Nst vsn vtrk vss vss nmos_lvt L=40n nfin=102 delvtrand={mmsig*sqrt(2/102)*agauss(0,1,1)} $ x
Nsv vsn vcan vss vss nmos_lvt L=40n nfin=108 delvtrand={mmsig*sqrt(2/108)*agauss(0,1,1)} $ x
Cw_vsn vsn vss {cwire}
Nb0p xp0 b0 vss vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ x
C0p outp xp0 {2.82f*cfac}
Cw_xp0 xp0 vss {cwire}
Nb0n xn0 b0 vss vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ x
C0n outn xn0 {2.82f*cfac}
Cw_xn0 xn0 vss {cwire}
Nb1p xp1 b1 vss vss nmos_lvt L=20n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ x
C1p outp xp1 {5.64f*cfac}
Cw_xp1 xp1 vss {cwire}
Nb1n xn1 b1 vss vss nmos_lvt L=20n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ x
C1n outn xn1 {5.64f*cfac}
Cw_xn1 xn1 vss {cwire}
Nb2p xp2 b2 vss vss nmos_lvt L=20n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ x
C2p outp xp2 {11.28f*cfac}
Cw_xp2 xp2 vss {cwire}
Nb2n xn2 b2 vss vss nmos_lvt L=20n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ x
C2n outn xn2 {11.28f*cfac}
Cw_xn2 xn2 vss {cwire}
Nb3p xp3 b3 vss vss nmos_lvt L=20n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ x
C3p outp xp3 {22.56f*cfac}
Cw_xp3 xp3 vss {cwire}
Nb3n xn3 b3 vss vss nmos_lvt L=20n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ x
C3n outn xn3 {22.56f*cfac}
Cw_xn3 xn3 vss {cwire}
Nk outp kick vss vss nmos_lvt L=20n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ x
.ends zq_dcell
