* Loop filter capacitor, preset switch and centring switch
.subckt lpf VCTRL VPRE VCEN PRESET CENTRE VDD VSS

* loop capacitor
Cf     VCTRL VSS   {500f*cap_scale}

* preset switch
Nin1   PRESETB PRESET VDD VDD pmos_rvt l=20n nfin=2
Nin2   PRESETB PRESET VSS VSS nmos_rvt l=20n nfin=2
Nsw1   VCTRL PRESET  VPRE VSS nmos_rvt l=20n nfin=2
Nsw2   VCTRL PRESETB VPRE VDD pmos_rvt l=20n nfin=2

* centring switch
Nic1   CENTREB CENTRE VDD VDD pmos_rvt l=20n nfin=2
Nic2   CENTREB CENTRE VSS VSS nmos_rvt l=20n nfin=2
Nsw3   VCTRL CENTRE  VCEN VSS nmos_rvt l=20n nfin=2
Nsw4   VCTRL CENTREB VCEN VDD pmos_rvt l=20n nfin=2

* centring kick
* The string's 35 kOhm Thevenin resistance and C_f take 17 to 30 ns to settle,
* several reference cycles. So a plate under VCTRL falls by VDD as CENTRE rises
* and moves VCTRL by the taps' difference at once, and the switch only holds it.
* PRESET raises the plate again while VPRE holds VCTRL, and a relock finds it
* already low. Ck is to C_f as the taps' spacing is to VDD.
Nkl1   KS     PRESET  VSS VSS nmos_rvt l=20n nfin=1
Nkl2   KS     KR      VSS VSS nmos_rvt l=20n nfin=1
Nkl3   KS     PRESET  KA  VDD pmos_rvt l=20n nfin=1
Nkl4   KA     KR      VDD VDD pmos_rvt l=20n nfin=1
Nkl5   KR     CENTRE  VSS VSS nmos_rvt l=20n nfin=1
Nkl6   KR     KS      VSS VSS nmos_rvt l=20n nfin=1
Nkl7   KR     CENTRE  KB  VDD pmos_rvt l=20n nfin=1
Nkl8   KB     KS      VDD VDD pmos_rvt l=20n nfin=1
Nkd1   KP     KS      VDD VDD pmos_rvt l=20n nfin=2
Nkd2   KP     KS      VSS VSS nmos_rvt l=20n nfin=2
Ck     VCTRL  KP      {14f*cap_scale}

* wire loads
Cw1    PRESETB VSS {wire_cap}
Cw2    CENTREB VSS {wire_cap}
Cw3    KS      VSS {wire_cap}
Cw4    KR      VSS {wire_cap}
Cw5    KA      VSS {wire_cap}
Cw6    KB      VSS {wire_cap}
Cw7    KP      VSS {wire_cap}
.ends
