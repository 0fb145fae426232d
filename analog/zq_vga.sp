* HEADER
* Ports: vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb ckp ckn
.subckt zq_vga vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb ckp ckn
* input pair: inp drains into s directly, inn through the mirror, so that
* inp - inn > 0 pulls current out of s and raises vo and vcan
Nia d1 inn t vss nmos_lvt L=40n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ PAIR_A
Nib s inp t vss nmos_lvt L=40n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ twin of Nia
Npa d1 d1 vdd vdd pmos_lvt L=80n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ MIRROR_A
Npb s d1 vdd vdd pmos_lvt L=80n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ mirror output into s
* TAIL_COMMENT
Nufa uf nbl vss vss nmos_lvt L=160n nfin=144 delvtrand={mmsig*sqrt(2/144)*agauss(0,1,1)} $ bank A fixed part, 24 units of 6 fins
Nufb uf nbb vss vss nmos_lvt L=160n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ bank B fixed part, 24 units of 8 fins (4/3 of an A unit each)
Nsf t vdd uf vss nmos_lvt L=20n nfin=168 delvtrand={mmsig*sqrt(2/168)*agauss(0,1,1)} $ series device of the fixed part (gate at vdd): the same drop as a switched leg, half the legs' fins
Nu0a u0 nbl vss vss nmos_lvt L=160n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ bank A, bit 0: 1 unit(s)
Nu0b u0 nbb vss vss nmos_lvt L=160n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ bank B, bit 0: 1 x 4/3 units
Ns0 t g0 u0 vss nmos_lvt L=20n nfin=7 delvtrand={mmsig*sqrt(2/7)*agauss(0,1,1)} $ bit 0 switch, half the fins of both banks' legs
Nu1a u1 nbl vss vss nmos_lvt L=160n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ bank A, bit 1: 2 unit(s)
Nu1b u1 nbb vss vss nmos_lvt L=160n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ bank B, bit 1: 2 x 4/3 units
Ns1 t g1 u1 vss nmos_lvt L=20n nfin=14 delvtrand={mmsig*sqrt(2/14)*agauss(0,1,1)} $ bit 1 switch, half the fins of both banks' legs
Nu2a u2 nbl vss vss nmos_lvt L=160n nfin=24 delvtrand={mmsig*sqrt(2/24)*agauss(0,1,1)} $ bank A, bit 2: 4 unit(s)
Nu2b u2 nbb vss vss nmos_lvt L=160n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ bank B, bit 2: 4 x 4/3 units
Ns2 t g2 u2 vss nmos_lvt L=20n nfin=28 delvtrand={mmsig*sqrt(2/28)*agauss(0,1,1)} $ bit 2 switch, half the fins of both banks' legs
Nu3a u3 nbl vss vss nmos_lvt L=160n nfin=48 delvtrand={mmsig*sqrt(2/48)*agauss(0,1,1)} $ bank A, bit 3: 8 unit(s)
Nu3b u3 nbb vss vss nmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ bank B, bit 3: 8 x 4/3 units
Ns3 t g3 u3 vss nmos_lvt L=20n nfin=56 delvtrand={mmsig*sqrt(2/56)*agauss(0,1,1)} $ bit 3 switch, half the fins of both banks' legs
Nu4a u4 nbl vss vss nmos_lvt L=160n nfin=96 delvtrand={mmsig*sqrt(2/96)*agauss(0,1,1)} $ bank A, bit 4: 16 unit(s)
Nu4b u4 nbb vss vss nmos_lvt L=160n nfin=128 delvtrand={mmsig*sqrt(2/128)*agauss(0,1,1)} $ bank B, bit 4: 16 x 4/3 units
Ns4 t g4 u4 vss nmos_lvt L=20n nfin=112 delvtrand={mmsig*sqrt(2/112)*agauss(0,1,1)} $ bit 4 switch, half the fins of both banks' legs
* REF_COMMENT
Nr1 nr nr vss vss nmos_lvt L=640n nfin=96 delvtrand={mmsig*sqrt(2/96)*agauss(0,1,1)} $ NR1
Nr2 pm nr rp vss nmos_lvt L=640n nfin=768 delvtrand={mmsig*sqrt(2/768)*agauss(0,1,1)} $ NR2
* SC_COMMENT
Nsa1 xa ckp rp vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ SW
Nsa2 xa ckn vss vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ cap a to vss while ckn is high
Nsb1 xb ckn rp vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ cap b onto rp while ckn is high
Nsb2 xb ckp vss vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ cap b to vss while ckp is high
Csa xa vss {CSC*cfac}
Csb xb vss {CSC*cfac}
Cs rp vss {1p*cfac}
Nq1 pm pm vdd vdd pmos_lvt L=1280n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ NQ1
Nq2 nr pm vdd vdd pmos_lvt L=1280n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ mirror into the 1 x side
Nq3 nbl pm vdd vdd pmos_lvt L=1280n nfin=256 delvtrand={mmsig*sqrt(2/256)*agauss(0,1,1)} $ NQ3
Nbl nbl nbl vss vss nmos_lvt L=160n nfin=384 delvtrand={mmsig*sqrt(2/384)*agauss(0,1,1)} $ NBL
Nst pm nb sst vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ NST
Nst2 sst nb sst2 vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ second of the stack
Nst3 sst2 nb sst3 vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ third of the stack
Nst4 sst3 nb vss vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ fourth of the stack
* exponent: nbb = nbl when g5 = 1, vss when g5 = 0
Nex nbl g5 nbb vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ exponent pass gate: no DC current, minimum size
Nexd nbb g5b vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ g5 = 0: bank B gates to ground
Nxp g5b g5 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ g5 inverter
Nxn g5b g5 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ g5 inverter
* output amplifier, stage 1: s (-) on the diode side, vcan0 (+) on the output side
Noa o1 s to vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ 10 uA: weak inversion, gm about 0.3 mS; Cc = 4 fF, Rz = 12 k and Cf = 2 fF keep the loop free of peaking into the I/Q cells' vcan load (benches/unit/vga_ac.sp)
Nob o2 vcan0 to vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ twin of Noa
Npo1 o1 o1 vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ mirror diode, 10 uA
Npo2 o2 o1 vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ mirror output o2
Not to nb vss vss nmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ two bias units: 20 uA
* stage 2: PMOS common source sized so that o2 = o1 at 40 uA
Nps vo o2 vdd vdd pmos_lvt L=40n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ 40 uA at o2 = o1 (12 fins, 6 x Npo2: its Vds is lower than Npo1's); drives Rf over +-0.15 V
Nns vo nb vss vss nmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ four bias units: 40 uA sink
Cc vo zc {4f*cfac}
Rz zc o2 {12k*rfac}
Rf vo s {33k*rfac}
Cf vo s {2f*cfac}
* SERVO_COMMENT
Rsl vo vf {1meg*rfac}
Csl vf vss {160f*cfac}
Nva dva vf tv vss nmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ SERVO_PAIR
Nvb vint vcan0 tv vss nmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ twin of Nva
Nva2 dva dva vdd vdd pmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ servo mirror diode; 64 fins for its offset
Nvb2 vint dva vdd vdd pmos_lvt L=160n nfin=64 delvtrand={mmsig*sqrt(2/64)*agauss(0,1,1)} $ servo mirror output
Nvt tv nb vss vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ SERVO_TAIL
Cint vint vss {2p*cfac}
Nca d1 vint vss vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ SERVO_OUT
Ncb s vcan0 vss vss nmos_lvt L=1280n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ the servo's reference sink
* OUT_COMMENT
Co vo x {2p*cfac}
Nen x en vcan vss nmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ SWITCH_N
Npen x enb vcan vdd pmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ SWITCH_P
Nsh vcan enb vr vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ SHUNT
Npsh vcan en vr vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ shunt's PMOS half
Npc x enb xp vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ PRECHARGE
Nppc x en xp vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ precharge switch's PMOS half
Rxp xp vr {50k*rfac}
Nip enb en vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Nin enb en vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Ro vcan vr {2meg*rfac}
Rr vr vcan0 {1meg*rfac}
Cr vr vss {2p*cfac}
Cw_t t vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_s s vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_vo vo vss {cwire}
Cw_vr vr vss {cwire}
Cw_to to vss {cwire}
Cw_zc zc vss {cwire}
Cw_u0 u0 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_u3 u3 vss {cwire}
Cw_u4 u4 vss {cwire}
Cw_uf uf vss {cwire}
Cw_nr nr vss {cwire}
Cw_pm pm vss {cwire}
Cw_rp rp vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_nbl nbl vss {cwire}
Cw_sst sst vss {cwire}
Cw_sst2 sst2 vss {cwire}
Cw_sst3 sst3 vss {cwire}
Cw_nbb nbb vss {cwire}
Cw_g5b g5b vss {cwire}
Cw_vf vf vss {cwire}
Cw_dva dva vss {cwire}
Cw_tv tv vss {cwire}
Cw_vint vint vss {cwire}
Cw_x x vss {cwire}
Cw_xp xp vss {cwire}
Cw_enb enb vss {cwire}
.param CSC=9.85f
.ends zq_vga
