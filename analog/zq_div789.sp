* zq_div789: divide by 7, 8 or 9, a five-flop twisted-ring (Johnson) counter.
*   s1 s0 = 00: divide by 7, 01: by 8, 10: by 9 (11 is not used; it divides by 9).
* Counter: Q1..Q4 shift Q0 each clk rise; the feedback writes
*   Q0 <= NOR(Q3, sel7*Q2 + sel9*Q4),  sel7 = NOR(s1, s0), sel9 = s1,
* i.e. Q0 <= not Q3 (4 flops, 2*4 = 8 states), NOR(Q2, Q3) (2*4 - 1 = 7) or
* NOR(Q3, Q4) (2*5 - 1 = 9). No logic sits between flops, so the only gate
* delay is the feedback, folded into flop 0's first stage.
* Flops are Yuan-Svensson TSPC (three inverting stages): flop k stores
* y_k = Q_k for even k and not Q_k for odd k, so each flop feeds the next
* directly; out = not y3 = Q3 through one inverter (duty 3/7, 4/8, 4/9).
* Reset (rstb = 0, static while clk = 1, which zq_div2 holds in its reset;
* also holds with clk running): Q4..Q0 = 0 0 1 1 1, a state of all three
* cycles, forced at each flop's precharge node b: flops 0, 2, 3 (y = 1) by an
* nmos from b to vss on rst, flops 1, 4 (y = 0) by a pmos from b to vdd on
* rstb (their d = 1 keeps a = 0, so nothing fights it).
* After rstb rises, the first clk rise gives out's first rising edge in every
* ratio (Q3 <= Q2 = 1): the first out rise is one clk-to-q after input rise 1.
* Targets: every ratio up to half of 10 % above the ring's highest frequency at every
* corner (review of the first landing, R4); out clean, one rising edge per output cycle.
* Bench: benches/unit/div789.sp at 2.25 and 3.95 GHz input (half of 7.9 GHz, above
* every corner's top): divides by 7, 8 and 9 with one out edge a cycle at tt, ss and
* ff; first out rise one input edge after reset, 28.7 / 34.8 / 25.0 ps after it.
* 66 devices.
.subckt zq_div789 vdd vss clk rstb s0 s1 out
* ---- flop 0, first stage with the feedback gate: a0 = not (out + sel7*y2 + sel9*y4) while clk = 0
Np0q p0a out vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ out = Q3 term of the feedback, top of a 4-stack pull-up: 2 fins so a0 rises within the 200 ps low phase at 2.5 GHz, ss
Np0s7 p0b sel7 p0a vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ (sel7 | y2) parallel pair: the complement of the sel7*y2 term
Np0y2 p0b y2 p0a vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ partner of the sel7 pmos
Np0s9 p0c s1 p0b vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ (sel9 | y4) parallel pair: the complement of the sel9*y4 term (sel9 = s1)
Np0y4 p0c y4 p0b vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ partner of the s1 pmos
Np0c a0 clk p0c vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ clock device next to a0: while clk = 1 it cuts a0 from the stack's charged inner nodes (charge sharing, docs/notes/zq_div789-charge-sharing.md)
Nn0q a0 out vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ out = Q3 pulls a0 low, single device
Nn0y2 a0 y2 n0a vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ sel7*y2 branch: 2-stack, a0 has the whole low phase to fall
Nn0s7 n0a sel7 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ sel7 foot of the y2 branch (static select)
Nn0y4 a0 y4 n0b vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ sel9*y4 branch, as the y2 branch
Nn0s9 n0b s1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ sel9 = s1 foot of the y4 branch (static select)
Np0pre b0 clk vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ precharge of b, has a whole half cycle
Nn0a b0 a0 m0n vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ evaluate stack, 2-stack, 200 ps at 2.5 GHz is ample
Nn0c m0n clk vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ clock foot of the evaluate stack
Np0o y0 b0 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-up, static while b = 0
Nn0o y0 clk m0o vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-down clock device
Nn0b m0o b0 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-down data device
Nn0r b0 rst vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ reset to y = 1: pulls b low; 2 fins beat the 1-fin precharge when clk runs in reset
* ---- flop 1: y1 = not y0 at clk rise
Np1d m1p y0 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ first stage p-latch data device, 2-stack pull-up
Np1c a1 clk m1p vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ latch clock device, minimum size for clock load
Nn1d a1 y0 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ weak on purpose: d changes while clk = 1 and must not pull a down before b has fallen
Np1pre b1 clk vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ precharge of b, has a whole half cycle
Nn1a b1 a1 m1n vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ evaluate stack, 2-stack, 200 ps at 2.5 GHz is ample
Nn1c m1n clk vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ clock foot of the evaluate stack
Np1o y1 b1 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-up, static while b = 0
Nn1o y1 clk m1o vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-down clock device
Nn1b m1o b1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-down data device
Np1r b1 rstb vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ reset to y = 0: holds b high while clk = 1 (a = 0 as d = 1)
* ---- flop 2: y2 = not y1 at clk rise
Np2d m2p y1 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ first stage p-latch data device, 2-stack pull-up
Np2c a2 clk m2p vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ latch clock device, minimum size for clock load
Nn2d a2 y1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ weak on purpose: d changes while clk = 1 and must not pull a down before b has fallen
Np2pre b2 clk vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ precharge of b, has a whole half cycle
Nn2a b2 a2 m2n vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ evaluate stack, 2-stack, 200 ps at 2.5 GHz is ample
Nn2c m2n clk vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ clock foot of the evaluate stack
Np2o y2 b2 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-up, static while b = 0
Nn2o y2 clk m2o vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-down clock device
Nn2b m2o b2 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-down data device
Nn2r b2 rst vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ reset to y = 1: pulls b low; 2 fins beat the 1-fin precharge when clk runs in reset
* ---- flop 3: y3 = not y2 at clk rise
Np3d m3p y2 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ first stage p-latch data device, 2-stack pull-up
Np3c a3 clk m3p vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ latch clock device, minimum size for clock load
Nn3d a3 y2 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ weak on purpose: d changes while clk = 1 and must not pull a down before b has fallen
Np3pre b3 clk vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ precharge of b, has a whole half cycle
Nn3a b3 a3 m3n vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ evaluate stack, 2-stack, 200 ps at 2.5 GHz is ample
Nn3c m3n clk vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ clock foot of the evaluate stack
Np3o y3 b3 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-up, static while b = 0
Nn3o y3 clk m3o vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-down clock device
Nn3b m3o b3 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-down data device
Nn3r b3 rst vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ reset to y = 1: pulls b low; 2 fins beat the 1-fin precharge when clk runs in reset
* ---- flop 4: y4 = not y3 at clk rise
Np4d m4p y3 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ first stage p-latch data device, 2-stack pull-up
Np4c a4 clk m4p vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ latch clock device, minimum size for clock load
Nn4d a4 y3 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ weak on purpose: d changes while clk = 1 and must not pull a down before b has fallen
Np4pre b4 clk vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ precharge of b, has a whole half cycle
Nn4a b4 a4 m4n vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ evaluate stack, 2-stack, 200 ps at 2.5 GHz is ample
Nn4c m4n clk vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ clock foot of the evaluate stack
Np4o y4 b4 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-up, static while b = 0
Nn4o y4 clk m4o vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-down clock device
Nn4b m4o b4 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ output pull-down data device
Np4r b4 rstb vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ reset to y = 0: holds b high while clk = 1 (a = 0 as d = 1)
* ---- out = not y3 = Q3 (to the PFD's fb and to flop 0's feedback)
Npout out y3 vdd vdd pmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ 2 fins drive the PFD input, the logic's fb buffer and flop 0's gate
Nnout out y3 vss vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ as its partner
* ---- rst = not rstb; sel7 = NOR(s1, s0) (static)
Nprst rst rstb vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ reset inverter, static, minimum size
Nnrst rst rstb vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ as its partner
Nps1 msel s1 vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ NOR2 for sel7, static select, minimum size
Nps0 sel7 s0 msel vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ NOR2 series pmos
Nns1 sel7 s1 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ NOR2 pull-down
Nns0 sel7 s0 vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ NOR2 pull-down
Cw_p0a p0a vss {cwire}
Cw_p0b p0b vss {cwire}
Cw_p0c p0c vss {cwire}
Cw_n0a n0a vss {cwire}
Cw_n0b n0b vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_m0n m0n vss {cwire}
Cw_m0o m0o vss {cwire}
Cw_m1n m1n vss {cwire}
Cw_m1o m1o vss {cwire}
Cw_m2n m2n vss {cwire}
Cw_m2o m2o vss {cwire}
Cw_m3n m3n vss {cwire}
Cw_m3o m3o vss {cwire}
Cw_m4n m4n vss {cwire}
Cw_m4o m4o vss {cwire}
Cw_m1p m1p vss {cwire}
Cw_m2p m2p vss {cwire}
Cw_m3p m3p vss {cwire}
Cw_m4p m4p vss {cwire}
Cw_rst rst vss {cwire}
Cw_msel msel vss {cwire}
Cw_sel7 sel7 vss {cwire}
* sel9 is the port s1 itself (no net of its own)
.ends zq_div789
