* Window tap on a first-stage output, fast on its rising edge, which opens the injection window
.subckt tap_rise IN OUT VDD VSS
Np OUT IN VDD VDD pmos_slvt l=20n nfin=2   $ slvt: the window's opening waits on this edge
Nn OUT IN VSS VSS nmos_slvt l=20n nfin=1   $ one fin, so the ring node carries less gate charge than with a two-fin rvt tap

* wire load
Cw1 OUT VSS {wire_cap}
.ends
