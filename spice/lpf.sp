* Loop filter capacitor and preset switch
.subckt lpf VCTRL VPRE PRESET VDD VSS

* loop capacitor
Cf     VCTRL VSS   {500f*cap_scale}

* preset switch
Nin1   PRESETB PRESET VDD VDD pmos_rvt l=20n nfin=2
Nin2   PRESETB PRESET VSS VSS nmos_rvt l=20n nfin=2
Nsw1   VCTRL PRESET  VPRE VSS nmos_rvt l=20n nfin=2
Nsw2   VCTRL PRESETB VPRE VDD pmos_rvt l=20n nfin=2

* wire loads
Cw1    PRESETB VSS {wire_cap}
.ends
