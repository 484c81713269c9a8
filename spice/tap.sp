* Phase tap: one inverter between a ring node and whatever the phase drives
.subckt tap IN OUT VDD VSS
Np OUT IN VDD VDD pmos_rvt l=20n nfin=2   $ two fins: the same load on every ring node
Nn OUT IN VSS VSS nmos_rvt l=20n nfin=2

* wire load
Cw1 OUT VSS {wire_cap}
.ends

* Window taps on the first stage's outputs
* slvt, with one fin on the edge that the window does not wait for, so the ring
* node carries less gate charge than with a two-fin rvt tap
.subckt tap_rise IN OUT VDD VSS
Np OUT IN VDD VDD pmos_slvt l=20n nfin=2   $ opens the window
Nn OUT IN VSS VSS nmos_slvt l=20n nfin=1
Cw1 OUT VSS {wire_cap}
.ends

.subckt tap_fall IN OUT VDD VSS
Np OUT IN VDD VDD pmos_slvt l=20n nfin=1
Nn OUT IN VSS VSS nmos_slvt l=20n nfin=2   $ opens the window
Cw1 OUT VSS {wire_cap}
.ends
