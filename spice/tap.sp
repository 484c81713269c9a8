* Phase tap: one inverter between a ring node and whatever the phase drives
.subckt tap IN OUT VDD VSS
Np OUT IN VDD VDD pmos_rvt l=20n nfin=2   $ two fins: the same load on every ring node
Nn OUT IN VSS VSS nmos_rvt l=20n nfin=2

* wire load
Cw1 OUT VSS {wire_cap}
.ends
