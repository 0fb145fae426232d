* zq_cp: current-steering charge pump with a replica loop that matches up to down.
* Ports: vdd vss up upb dn dnb out dum en nb pb
* Icp = 41 uA each way at tt (36 / 50 uA at ss / ff). The up source (gate g) and
* the down sink (gate nb, 5.5 bias units) never switch off while en = 1:
* up/upb and dn/dnb steer them between out (vctrl) and dum, which zq_cpamp
* holds at out's voltage.
* Matching: an exact replica (same source, same sink, same switch, always on) meets
* at r; an amplifier sets g so that r = out, so the replica's up and down currents
* are equal at out's voltage and so are the main ones. The amplifier's pair has its
* sources on a one-unit tail that is in triode at out = 0.2 V (the pair then works
* as a pseudo-differential pair) and limits its current at 0.5 V. Near out = 0.5 V
* at ss the up source nears triode and g must move far, so the residual r - out
* is g's excursion over the amplifier's gain: L = 80n devices give the gain, and the
* mirror diode (3 fins at 5 uA) sits at the up source's gate voltage (22 fins
* at 36-50 uA, the current density of the first cut's 16 fins at 26-36 uA),
* which cancels the amplifier's systematic offset mid-window
* (docs/notes/cp-headroom-gain.md). Loop stability: benches/unit/cp_loop.sp.
* en = 0: series enable devices open in the up source's drain and in the
* sink's source: both currents stop, out is untouched (the switches still
* follow up and dn).  The replica loop keeps running, so g sits at its
* operating point when the pump is enabled (the first cut pulled g to vdd, and
* the up current then came 36 ns late: docs/notes/swap-cp.md).
* pb is not used: the replica loop sets the up source's gate.
* Icp was 30 uA (8/16-fin sink and source) until the loop's crossover at ss
* fell under 3 MHz; 11/8 as wide everywhere gives 3.1 to 6.9 MHz over the
* corners, the window, N and the R, C spread (docs/notes/loop-fc-spread.md).
* Targets: Icp 41 uA, up/dn mismatch <= 2 % over out = 0.20 .. 0.50 V and over the
* control window at every corner (benches/unit/cp_match.sp).
.subckt zq_cp vdd vss up upb dn dnb out dum en nb pb
* ---- main pump
Nps spu g vdd vdd pmos_lvt L=40n nfin=22 delvtrand={mmsig*sqrt(2/22)*agauss(0,1,1)} $ up source, gate from the replica loop; 22 fins (16 at 30 uA) for a low saturation voltage at out = 0.5 V, ss
Npe sp enb spu vdd pmos_lvt L=20n nfin=22 delvtrand={mmsig*sqrt(2/22)*agauss(0,1,1)} $ enable in the up source's drain, as wide as the source: a few mV
Nip enb en vdd vdd pmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter, minimum: it drives one gate
Nin enb en vss vss nmos_lvt L=20n nfin=1 delvtrand={mmsig*sqrt(2/1)*agauss(0,1,1)} $ enable inverter
Nns sn nb se vss nmos_lvt L=40n nfin=11 delvtrand={mmsig*sqrt(2/11)*agauss(0,1,1)} $ down sink: 5.5 unit widths, 41 uA at tt after the enable and switch drops (cp_match.sp)
Nne se en vss vss nmos_lvt L=20n nfin=11 delvtrand={mmsig*sqrt(2/11)*agauss(0,1,1)} $ enable in the sink's source, 8 fins: a few mV
Npa sp upb out vdd pmos_lvt L=20n nfin=11 delvtrand={mmsig*sqrt(2/11)*agauss(0,1,1)} $ up switch to out; 8 fins: weak at 0.5 V (Vsg 0.5)
Npb sp up dum vdd pmos_lvt L=20n nfin=11 delvtrand={mmsig*sqrt(2/11)*agauss(0,1,1)} $ up switch to dum, same as Npa
Nna out dn sn vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ down switch from out
Nnb dum dnb sn vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ down switch from dum, same as Nna
* ---- replica: same source, sink, enable and switches, switches always on
Npr rpu g vdd vdd pmos_lvt L=40n nfin=22 delvtrand={mmsig*sqrt(2/22)*agauss(0,1,1)} $ replica of Nps
Npf rp vss rpu vdd pmos_lvt L=20n nfin=22 delvtrand={mmsig*sqrt(2/22)*agauss(0,1,1)} $ replica of Npe, on
Npq rp vss r vdd pmos_lvt L=20n nfin=11 delvtrand={mmsig*sqrt(2/11)*agauss(0,1,1)} $ replica of Npa, on
Nnq r vdd rn vss nmos_lvt L=20n nfin=6 delvtrand={mmsig*sqrt(2/6)*agauss(0,1,1)} $ replica of Nna, on
Nnr rn nb re vss nmos_lvt L=40n nfin=11 delvtrand={mmsig*sqrt(2/11)*agauss(0,1,1)} $ replica of Nns
Nre re en vss vss nmos_lvt L=20n nfin=11 delvtrand={mmsig*sqrt(2/11)*agauss(0,1,1)} $ replica of Nne
* ---- amplifier: g rises when r is above out (replica up current too large)
Nm1 a r tl vss nmos_lvt L=80n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ input r; L=80n for output resistance (gain)
Nm2 g out tl vss nmos_lvt L=80n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ input out
Nmt tl nb vss vss nmos_lvt L=40n nfin=2 delvtrand={mmsig*sqrt(2/2)*agauss(0,1,1)} $ tail, one unit (10 uA)
Nm3 a a vdd vdd pmos_lvt L=80n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror diode; 3 fins at 5 uA: its Vsg equals the up source's (22 fins, 36-50 uA), so g = a at balance
Nm4 g a vdd vdd pmos_lvt L=80n nfin=3 delvtrand={mmsig*sqrt(2/3)*agauss(0,1,1)} $ mirror output, L=80n: high gain at g
Cc g vdd {ccp*cfac}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_se se vss {cwire}
Cw_g g vss {cwire}
Cw_rp rp vss {cwire}
Cw_rn rn vss {cwire}
Cw_re re vss {cwire}
Cw_r r vss {cwire}
Cw_a a vss {cwire}
Cw_tl tl vss {cwire}
.param ccp=200f
Cw_spu spu vss {cwire}
Cw_rpu rpu vss {cwire}
Cw_enb enb vss {cwire}
.ends zq_cp
