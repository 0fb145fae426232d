* device currents: NMOS/PMOS L=20n and 40n, nfin=1, |vds| = 0.2 and 0.7
Vg g 0 0
Vd1 d1 0 0.2
Vd2 d2 0 0.7
N1 d1 g 0 0 nmos_lvt L=40n nfin=1
N2 d2 g 0 0 nmos_lvt L=20n nfin=1
N3 d2 g 0 0 nmos_lvt L=40n nfin=1
.control
foreach v 0.05 0.2 0.35 0.5 0.65 0.7
alter vg dc = $v
op
let a40s = -i(vd1)*1e6
let a20 = -i(vd2)*1e6
print a40s a20
end
.endc
