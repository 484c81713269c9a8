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
* several reference cycles, so VCTRL is moved by charge instead. A plate under
* VCTRL follows PRESET, and as PRESET falls and CENTRE rises it moves VCTRL down by
* the taps' difference at once. The switch then only holds VCEN. Ck is to C_f as
* the taps' spacing is to VDD. PRESET falls without CENTRE only into reset, where
* VCTRL is preset again before it is used.
Nkd1   KP     PRESETB VDD VDD pmos_rvt l=20n nfin=2
Nkd2   KP     PRESETB VSS VSS nmos_rvt l=20n nfin=2
Ck     VCTRL  KP      {14f*cap_scale}

* wire loads
Cw1    PRESETB VSS {wire_cap}
Cw2    CENTREB VSS {wire_cap}
Cw3    KP      VSS {wire_cap}
.ends
