* zq_vga: gain stage of the cancellation path.
* vcan = vcan0 + G x (inp - inn) above 40 kHz.  G = gm x Rf, gm being the
* transconductance of a weak-inversion NMOS pair whose tail is the sum of six
* binary-weighted current units switched by g5..g0 (current steering of the
* bias): G grows with the code in 63 steps.  The pair's current, folded to
* one side by a PMOS mirror, flows into the virtual ground s of a two-stage
* amplifier whose feedback resistor Rf sets its output vo; its other input
* is vcan0, taken only at a gate (vcan0 is a 4k/4k divider in zq_core and
* must carry no signal current).  vcan follows vo through Co and rests at
* vcan0 through Ro, so no DC offset (the VGA's own or the TIA's residual,
* each times G) reaches the delay cells; zq_oscan already removes the path's
* content below about 1 MHz.
* en = 0 takes the tail's gate bias away (no signal current) and shorts Rf;
* vcan = vcan0 exactly at DC.  Switching en steps vo by G x (offsets), which
* reaches vcan through Co and decays with Ro Co = 4 us.
* Figures (tt / ss / ff): G at codes 1, 32, 63 = 0.28 / 8.1 / 15.2,
* 0.30 / 7.6 / 13.8, 0.24 / 7.2 / 13.7; the steps compress towards full code
* (code 32 lies 1.6 / 2.6 / 1.2 steps above the straight line from 0 to 63);
* error from a straight line over +- 0.15 V at code 63 1.1 / 1.1 / 1.6 %
* (benches/unit/vga_gain.sp); -3 dB bandwidth at code 32 into 5 fF
* 2.8 / 1.9 / 3.8 GHz, phase at 100 MHz -5.0 / -7.1 / -4.0 degrees, peaking
* at most 0.73 dB (benches/unit/vga_ac.sp).
* Ports: vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb
.subckt zq_vga vdd vss inp inn vcan vcan0 g0 g1 g2 g3 g4 g5 en nb
* input pair: inp drains into s directly, inn through the mirror, so that
* inp - inn > 0 pulls current out of s and raises vcan
Nia d1 inn t vss nmos_lvt L=40n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ <= 0.07 uA/fin at full code: deep weak inversion keeps gm proportional to the code's current; L=40n x 192 fins for matching (its offset is multiplied by G)
Nib s inp t vss nmos_lvt L=40n nfin=192 delvtrand={mmsig*sqrt(2/192)*agauss(0,1,1)} $ twin of Nia
Npa d1 d1 vdd vdd pmos_lvt L=160n nfin=20 delvtrand={mmsig*sqrt(2/20)*agauss(0,1,1)} $ mirror diode, up to 13 uA: 20 fins at L=160n put d1 near s (0.35 V) at full code; the large area keeps its mismatch, multiplied by G, small
Npb s d1 vdd vdd pmos_lvt L=160n nfin=20 delvtrand={mmsig*sqrt(2/20)*agauss(0,1,1)} $ mirror output into s
* binary-weighted tail: switch above source, both scaled with the weight
Ns0 t g0 u0 vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ bit 0 switch, 1 fin(s) like its source: the same drop in every bit
Nu0 u0 nbv vss vss nmos_lvt L=640n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ bit 0 source, 1 unit(s) of about 0.42 uA (L=640n at nb)
Ns1 t g1 u1 vss nmos_lvt L=20n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ bit 1 switch, 2 fin(s) like its source: the same drop in every bit
Nu1 u1 nbv vss vss nmos_lvt L=640n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ bit 1 source, 2 unit(s) of about 0.42 uA (L=640n at nb)
Ns2 t g2 u2 vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ bit 2 switch, 4 fin(s) like its source: the same drop in every bit
Nu2 u2 nbv vss vss nmos_lvt L=640n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ bit 2 source, 4 unit(s) of about 0.42 uA (L=640n at nb)
Ns3 t g3 u3 vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ bit 3 switch, 8 fin(s) like its source: the same drop in every bit
Nu3 u3 nbv vss vss nmos_lvt L=640n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ bit 3 source, 8 unit(s) of about 0.42 uA (L=640n at nb)
Ns4 t g4 u4 vss nmos_lvt L=20n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ bit 4 switch, 16 fin(s) like its source: the same drop in every bit
Nu4 u4 nbv vss vss nmos_lvt L=640n nfin=16 delvtrand={mmsig*sqrt(2/16)*agauss(0,1,1)} $ bit 4 source, 16 unit(s) of about 0.42 uA (L=640n at nb)
Ns5 t g5 u5 vss nmos_lvt L=20n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ bit 5 switch, 32 fin(s) like its source: the same drop in every bit
Nu5 u5 nbv vss vss nmos_lvt L=640n nfin=32 delvtrand={mmsig*sqrt(2/32)*agauss(0,1,1)} $ bit 5 source, 32 unit(s) of about 0.42 uA (L=640n at nb)
* enable: nbv = nb when en = 1, vss when en = 0
Nen nb en nbv vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ pass gate: carries no DC current, minimum size
Ndis nbv enb vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ en = 0: tail gates to ground
Nip enb en vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Nin enb en vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Nsh vo enb s vss nmos_lvt L=20n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ en = 0: shorts Rf (a few k against 34k), so leakage into s (about 0.2 uA at ss, 105 C: 7.5 mV on vo without it, vga_gain) cannot move vo
* output amplifier, stage 1: s (-) on the diode side, vcan0 (+) on the output side
Noa o1 s to vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ 10 uA: weak inversion, gm about 0.3 mS; with Cc = 4 fF the loop through Rf || Cf stays above 2 GHz
Nob o2 vcan0 to vss nmos_lvt L=20n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ twin of Noa
Npo1 o1 o1 vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ mirror diode, 10 uA
Npo2 o2 o1 vdd vdd pmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ mirror output o2
Not to nb vss vss nmos_lvt L=40n nfin=4 delvtrand={mmsig*sqrt(2/4)*agauss(0,1,1)} $ two bias units: 20 uA
* stage 2: PMOS common source sized so that o2 = o1 at 40 uA (offset of vo at code 0: 0.3 mV, vga_gain tt)
Nps vo o2 vdd vdd pmos_lvt L=40n nfin=12 delvtrand={mmsig*sqrt(2/12)*agauss(0,1,1)} $ 40 uA at o2 = o1 (12 fins, 6 x Npo2: its Vds is lower than Npo1's); drives Rf over +-0.15 V
Nns vo nb vss vss nmos_lvt L=40n nfin=8 delvtrand={mmsig*sqrt(2/8)*agauss(0,1,1)} $ four bias units: 40 uA sink
Cc vo zc {4f*cfac}
Rz zc o2 {3k*rfac}
Rf vo s {34k*rfac}
* output coupling (see the header); Ro carries only the AC current
* (0.15 V / 2 M = 75 nA), so vcan0 stays quiet; Cf across Rf keeps the
* amplifier's loop stable against the capacitance at s
Co vo vcan {2p*cfac}
Ro vcan vcan0 {2meg*rfac}
Cf vo s {2f*cfac}
Cw_t t vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_s s vss {cwire}
Cw_nbv nbv vss {cwire}
Cw_enb enb vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_vo vo vss {cwire}
Cw_to to vss {cwire}
Cw_zc zc vss {cwire}
Cw_u0 u0 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_u3 u3 vss {cwire}
Cw_u4 u4 vss {cwire}
Cw_u5 u5 vss {cwire}
.ends zq_vga
