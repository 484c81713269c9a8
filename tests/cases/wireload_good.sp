* inverter pair with every local net loaded
.subckt pair IN OUT VDD VSS
Np1 MID IN VDD VDD pmos_rvt l=20n nfin=2
Nn1 MID IN VSS VSS nmos_rvt l=20n nfin=2
Np2 OUT MID VDD VDD pmos_rvt l=20n nfin=2
Nn2 OUT MID VSS VSS nmos_rvt l=20n nfin=2
Cw1 MID VSS {wire_cap}
Cw2 OUT VSS {wire_cap}
.ends
