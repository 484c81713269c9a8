* Binary capacitor band bank on one stage's outputs
.subckt bank P N B5 B4 B3 B2 B1 B0 VDD VSS

* P side
Cp0 P XP0 {0.17f*cap_scale}
Cp1 P XP1 {0.34f*cap_scale}
Cp2 P XP2 {0.68f*cap_scale}
Cp3 P XP3 {1.36f*cap_scale}
Cp4 P XP4 {2.72f*cap_scale}
Cp5 P XP5 {5.44f*cap_scale}
Nsp0 XP0 B0 VSS VSS nmos_rvt l=20n nfin=1   $ one fin is the least, so the small bits are over-sized
Nsp1 XP1 B1 VSS VSS nmos_rvt l=20n nfin=1
Nsp2 XP2 B2 VSS VSS nmos_rvt l=20n nfin=1
Nsp3 XP3 B3 VSS VSS nmos_rvt l=20n nfin=2   $ fins scale with the capacitor above 0.4 fF
Nsp4 XP4 B4 VSS VSS nmos_rvt l=20n nfin=4
Nsp5 XP5 B5 VSS VSS nmos_rvt l=20n nfin=8

* N side
Cn0 N XN0 {0.17f*cap_scale}
Cn1 N XN1 {0.34f*cap_scale}
Cn2 N XN2 {0.68f*cap_scale}
Cn3 N XN3 {1.36f*cap_scale}
Cn4 N XN4 {2.72f*cap_scale}
Cn5 N XN5 {5.44f*cap_scale}
Nsn0 XN0 B0 VSS VSS nmos_rvt l=20n nfin=1
Nsn1 XN1 B1 VSS VSS nmos_rvt l=20n nfin=1
Nsn2 XN2 B2 VSS VSS nmos_rvt l=20n nfin=1
Nsn3 XN3 B3 VSS VSS nmos_rvt l=20n nfin=2
Nsn4 XN4 B4 VSS VSS nmos_rvt l=20n nfin=4
Nsn5 XN5 B5 VSS VSS nmos_rvt l=20n nfin=8

* wire loads
Cw1 XP0 VSS {wire_cap}
Cw2 XP1 VSS {wire_cap}
Cw3 XP2 VSS {wire_cap}
Cw4 XP3 VSS {wire_cap}
Cw5 XP4 VSS {wire_cap}
Cw6 XP5 VSS {wire_cap}
Cw7 XN0 VSS {wire_cap}
Cw8 XN1 VSS {wire_cap}
Cw9 XN2 VSS {wire_cap}
Cw10 XN3 VSS {wire_cap}
Cw11 XN4 VSS {wire_cap}
Cw12 XN5 VSS {wire_cap}
.ends
