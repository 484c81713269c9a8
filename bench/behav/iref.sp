* Behavioural reference: VPRE and floor-current terminations
.subckt iref EN IBN IBP VPRE VDD VSS
Bvpre VPRE VSS V = 0.4*(V(EN)>vdd/2)
Ribn IBN VSS 100k
Ribp VDD IBP 100k
.ends
