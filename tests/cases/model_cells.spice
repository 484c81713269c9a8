* cells for the model bench's tests: a loop capacitor and a band bank
.subckt lpf VCTRL VPRE PRESET VDD VSS
Cf     VCTRL VSS   {500f*cap_scale}
Nsw1   VCTRL PRESET  VPRE VSS nmos_rvt l=20n nfin=2
Cw1    PRESETB VSS {wire_cap}
.ends
.subckt bank P N B5 B4 B3 B2 B1 B0 VDD VSS
Cp0 P XP0 {0.17f*cap_scale}
Cp1 P XP1 {0.34f*cap_scale}
Cp2 P XP2 {0.68f*cap_scale}
Cp3 P XP3 {1.36f*cap_scale}
Cp4 P XP4 {2.72f*cap_scale}
Cp5 P XP5 {5.44f*cap_scale}
Cn0 N XN0 {0.17f*cap_scale}
Cn5 N XN5 {5.44f*cap_scale}
Cw1 XP0 VSS {wire_cap}
.ends
