* zq_lockwin: lock-window detector on the PFD's up and dn pulses, with a held result.
* Ports: vdd vss up dn inwin
* nd = nor(up, dn) is low while either pulse is high. nd's fall (the start of the
* first pulse) runs down a chain of nine inverters, the window W; at the chain's end
* (ck rising, ckb falling) a static C2MOS flip-flop samples dat = not nd (the OR of
* the pulses, one stage late) and holds it until the next comparison, a reference
* period later. inwin = 1 when both pulses had ended by the window's end, i.e. the
* longer pulse (reset pulse + |phase error|) was shorter than W less the sampling
* delays: the threshold in phase error sits at about 20 ps and scales with gate
* delay, as the PFD's reset pulse does (30-50 ps over the corners).
* A pulse longer than the window gives inwin = 0 until a later comparison passes;
* the logic samples inwin on ref's falling edge, 2 ns after the comparison.
* Targets: inwin = 1 at |error| <= 10 ps, 0 at |error| >= 40 ps, at every corner
* (benches/unit/lockwin_hold.sp).
.subckt zq_lockwin vdd vss up dn inwin
* ---- nd = nor(up, dn): the same gate starts the window and gives the data
Npn1 pn up vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ nor, series pull-up, 2 fins: nd's rise (pulse end) about as fast as its fall
Npn2 nd dn pn vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ nor, series pull-up
Nnn1 nd up vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ nor pull-down: a pulse start pulls nd low
Nnn2 nd dn vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ nor pull-down
* ---- window: nine inverters from nd; t1 is the data, t8 = ckb and t9 = ck the sampling clocks
Npc1 t1 nd vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ first stage; also the flip-flop's data dat = or(up, dn)
Nnc1 t1 nd vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage
Npc2 t2 t1 vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage, sized like the PFD's reset-path gates
Nnc2 t2 t1 vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage
Npc3 t3 t2 vdd vdd pmos_lvt L=60n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage, sized like the PFD's reset-path gates
Nnc3 t3 t2 vss vss nmos_lvt L=60n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage
Npc4 t4 t3 vdd vdd pmos_lvt L=60n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage, sized like the PFD's reset-path gates
Nnc4 t4 t3 vss vss nmos_lvt L=60n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage
Npc5 t5 t4 vdd vdd pmos_lvt L=60n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage, sized like the PFD's reset-path gates
Nnc5 t5 t4 vss vss nmos_lvt L=60n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage
Npc6 t6 t5 vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage, sized like the PFD's reset-path gates
Nnc6 t6 t5 vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage
Npc7 t7 t6 vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage, sized like the PFD's reset-path gates
Nnc7 t7 t6 vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage
Npc8 ckb t7 vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ ckb: drives three clock gates
Nnc8 ckb t7 vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage
Npc9 ck ckb vdd vdd pmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ ck: drives three clock gates
Nnc9 ck ckb vss vss nmos_lvt L=40n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ window delay stage
* ---- static C2MOS flip-flop, rising edge of ck: master open while ck = 0
Npm1 pm t1 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ master data
Npm2 m ck pm vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ master clock: open while ck = 0
Nnm2 m ckb nm vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ master clock
Nnm1 nm t1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ master data; m holds dynamically only while ck is high (one pulse width)
Nps1 ps m vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ slave data
Nps2 s ckb ps vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ slave clock: open while ck = 1
Nns2 s ck ns vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ slave clock
Nns1 ns m vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ slave data
Npk1 pk inwin vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ keeper: holds s statically while ck = 0 (the 4 ns between comparisons)
Npk2 s ck pk vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ keeper clock
Nnk2 s ckb nk vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ keeper clock
Nnk1 nk inwin vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ keeper
Npo inwin s vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ output inverter: inwin = not s = not or(up, dn) at the sample; 2 fins to drive the logic's input
Nno inwin s vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ output inverter
Cw_pn pn vss {cwire}
Cw_nd nd vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ck ck vss {cwire}
Cw_pm pm vss {cwire}
Cw_m m vss {cwire}
Cw_nm nm vss {cwire}
Cw_ps ps vss {cwire}
Cw_s s vss {cwire}
Cw_ns ns vss {cwire}
Cw_pk pk vss {cwire}
Cw_nk nk vss {cwire}
.ends zq_lockwin
