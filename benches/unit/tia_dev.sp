* device survey for the cancellation path: the nb unit and what it mirrors into
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nb nb nb 0 0 nmos_lvt L=40n nfin=2
Vx x 0 {vdd/2}
Vlo lo 0 0.1
N40 x nb 0 0 nmos_lvt L=40n nfin=1
N80 x nb 0 0 nmos_lvt L=80n nfin=1
N160 x nb 0 0 nmos_lvt L=320n nfin=1
Nlo lo nb 0 0 nmos_lvt L=40n nfin=1
Vg g 0 {vdd/2}
Nw x g 0 0 nmos_lvt L=20n nfin=1
Npw x g vdd vdd pmos_lvt L=20n nfin=1
.control
op
print v(nb) @n40[ids] @n80[ids] @n160[ids] @nlo[ids] @nw[ids] @nw[gm] @nw[gds] @npw[ids] @npw[gm] @npw[gds]
.endc
