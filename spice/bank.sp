* Binary capacitor band bank on one stage's outputs
.subckt bank P N B5 B4 B3 B2 B1 B0 VDD VSS

* Each bit switches in its capacitor less the part left in series with the
* off switch's node, whose wire load is fixed. The capacitors are sized so
* that these switched loads come out binary between tt and ff, from the
* series formula at cap_scale = 0.85 and then from the measured band steps
* at all three corners: the small bits lose more to the fixed load as the
* capacitors shrink, so the bits drift apart over corners and this choice
* splits the drift. Switch fins follow the capacitor from bit 2 on, so every
* bit settles through about the same RC (2 ps) and Ron's spread over
* corners moves the bits alike.

* P side
Cp0 P XP0 {0.265f*cap_scale}
Cp1 P XP1 {0.468f*cap_scale}
Cp2 P XP2 {0.83f*cap_scale}
Cp3 P XP3 {1.49f*cap_scale}
Cp4 P XP4 {2.84f*cap_scale}
Cp5 P XP5 {5.46f*cap_scale}
Nsp0 XP0 B0 VSS VSS nmos_rvt l=20n nfin=1   $ one fin is the least, so bits 0 and 1 settle faster
Nsp1 XP1 B1 VSS VSS nmos_rvt l=20n nfin=1
Nsp2 XP2 B2 VSS VSS nmos_rvt l=20n nfin=2
Nsp3 XP3 B3 VSS VSS nmos_rvt l=20n nfin=4
Nsp4 XP4 B4 VSS VSS nmos_rvt l=20n nfin=8
Nsp5 XP5 B5 VSS VSS nmos_rvt l=20n nfin=16

* N side
Cn0 N XN0 {0.265f*cap_scale}
Cn1 N XN1 {0.468f*cap_scale}
Cn2 N XN2 {0.83f*cap_scale}
Cn3 N XN3 {1.49f*cap_scale}
Cn4 N XN4 {2.84f*cap_scale}
Cn5 N XN5 {5.46f*cap_scale}
Nsn0 XN0 B0 VSS VSS nmos_rvt l=20n nfin=1
Nsn1 XN1 B1 VSS VSS nmos_rvt l=20n nfin=1
Nsn2 XN2 B2 VSS VSS nmos_rvt l=20n nfin=2
Nsn3 XN3 B3 VSS VSS nmos_rvt l=20n nfin=4
Nsn4 XN4 B4 VSS VSS nmos_rvt l=20n nfin=8
Nsn5 XN5 B5 VSS VSS nmos_rvt l=20n nfin=16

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
