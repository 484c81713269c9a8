* Behavioural reference: VPRE, VCEN and floor-current terminations
.subckt iref EN IBN IBP VPRE VCEN VDD VSS
Bvpre VPRE VSS V = 0.36*(V(EN)>vdd/2)
Bvcen VCEN VSS V = 0.34*(V(EN)>vdd/2)
Ribn IBN VSS 100k
Ribp VDD IBP 100k
.ends
