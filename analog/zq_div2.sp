* zq_div2: TSPC divide-by-2 (Yuan-Svensson true single-phase clock flip-flop,
* its inverting output fed back to its input), with a synchronous-hold reset.
*   clk   full-swing ring tap (through the divider's unit buffer), 2.5 GHz up to the
*         ring's highest frequency (band 0 at the control window's top: 5.87 / 4.62 /
*         7.15 GHz at tt / ss / ff)
*   rstb  0 holds x = 0 (q = 1, qb = 0) while clk runs; x starts toggling on the
*         first clk rise after rstb rises (at once if rstb rises while clk = 1)
*   q, qb complementary half-rate outputs; q clocks zq_div789 (q stays 1 in reset,
*         which is the level zq_div789's static reset expects)
* Targets: divides from 2.5 GHz to 10 % above the ring's highest frequency at every
* corner (review of the first landing, R4; the ring is being re-tuned), so an
* overshoot during acquisition can never stall it.  Bench: benches/unit/div2_max.sp
* runs it at 7.9 GHz (ff's top + 10 %, above every corner's) with 25 ps edges, loaded
* by the zq_div789 it clocks: divides by 2 and the chain by 18 at tt, ss and ff
* (q duty 52.9 / 54.2 / 52.2 %), and at 2.5 GHz.  Power with zq_div789 (divide by 8)
* at a 4.0 GHz input: 6.2 / 5.4 / 7.4 uW at tt / ss / ff (div_power_4g_uw).
* 14 devices.
.subckt zq_div2 vdd vss clk rstb q qb
* stage 1, p-latch: transparent while clk = 0, a = not x
Np1 m1 x vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ 2-stack pull-up, 2 fins so a rises within the 100 ps low phase at 5 GHz, ss
Np2 a clk m1 vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ clock gate of the latch, same size as its partner
Nn1 a x vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ weak on purpose: when x rises while clk = 1 it must discharge a only after b has fallen
* stage 2, precharge stage: b = 1 while clk = 0, b = not a while clk = 1
Np3 b clk vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ precharge has a whole half cycle, minimum size keeps the clock load low
Nn2 b a m2 vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ 3-stack evaluate path, the divider's critical edge: 2 fins each
Nn3 m2 clk m3 vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ clock foot of the evaluate stack
Nn4 m3 rstb vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ reset: rstb = 0 stops b from falling, so stage 3 pulls x to 0 on every clk = 1
* stage 3, output: x = not b while clk = 1, held while clk = 0
Np4 x b vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ drives x (feedback plus the q inverter)
Nn5 x clk m4 vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ 2-stack pull-down, 2 fins to match the pull-up
Nn6 m4 b vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ data device of the output stack
* output buffers: q = not x drives zq_div789's 20 clock gates, qb = not q
Np5 q x vdd vdd pmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ 3 fins: q drives zq_div789's clock load with edges near 15 ps
Nn7 q x vss vss nmos_lvt L=20n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ as its partner
Np6 qb q vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ qb only loads a dummy, minimum size
Nn8 qb q vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as its partner
Cw_m1 m1 vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_x x vss {cwire}
Cw_m4 m4 vss {cwire}
.ends zq_div2
