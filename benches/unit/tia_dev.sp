* Device survey behind the cancellation path's sizes: the nb unit's gate
* voltage, the currents that nb sets in nfin=1 devices of L=40n, 320n and
* 640n (the VGA's code units, the oscan's tails), and gm, gds of nfin=1
* L=20n and L=40n NMOS and PMOS at |Vgs| = |Vds| = vdd/2 (the TIA's stages),
* and gm/gds of PMOS at L=80n and 160n (longer loads would not restore the
* TIA's DC gain, docs/notes/zq_tia-leak-high-pass.md; the cross-coupled
* pair's length).
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Vx x 0 {vdd/2}
N40 x nb 0 0 nmos_lvt L=40n nfin=1
N320 x nb 0 0 nmos_lvt L=320n nfin=1
N640 x nb 0 0 nmos_lvt L=640n nfin=1
Vg g 0 {vdd/2}
Nn20 x g 0 0 nmos_lvt L=20n nfin=1
Nn40 x g 0 0 nmos_lvt L=40n nfin=1
Np20 x g vdd vdd pmos_lvt L=20n nfin=1
Np40 x g vdd vdd pmos_lvt L=40n nfin=1
Np80 x g vdd vdd pmos_lvt L=80n nfin=1
Np160 x g vdd vdd pmos_lvt L=160n nfin=1
.control
op
let vnb = v(nb)
let i40_ua = 1e6*@n40[ids]
let i320_ua = 1e6*@n320[ids]
let i640_ua = 1e6*@n640[ids]
let in20_ua = 1e6*@nn20[ids]
let gmgds_n20 = @nn20[gm]/@nn20[gds]
let gmgds_n40 = @nn40[gm]/@nn40[gds]
let ip20_ua = -1e6*@np20[ids]
let gmgds_p20 = @np20[gm]/@np20[gds]
let gmgds_p40 = @np40[gm]/@np40[gds]
let gmgds_p80 = @np80[gm]/@np80[gds]
let gmgds_p160 = @np160[gm]/@np160[gds]
print vnb i40_ua i320_ua i640_ua in20_ua ip20_ua gmgds_n20 gmgds_n40 gmgds_p20 gmgds_p40 gmgds_p80 gmgds_p160
.endc
