* Clock output buffer to the clock tree
.subckt outbuf IN OUT VDD VSS
Np1 O1 IN VDD VDD pmos_rvt l=20n nfin=2    $ one tap-sized load on the phase
Nn1 O1 IN VSS VSS nmos_rvt l=20n nfin=2
Np2 O2 O1 VDD VDD pmos_rvt l=20n nfin=6    $ taper of about three
Nn2 O2 O1 VSS VSS nmos_rvt l=20n nfin=6
Np3 O3 O2 VDD VDD pmos_rvt l=20n nfin=20   $ P side matches the skew of the last stage, for 50% duty
Nn3 O3 O2 VSS VSS nmos_rvt l=20n nfin=16
Np4 OUT O3 VDD VDD pmos_rvt l=20n nfin=60  $ 30 fF tree load within 20 ps, P wider for equal edges
Nn4 OUT O3 VSS VSS nmos_rvt l=20n nfin=48

* wire loads
Cw1 O1 VSS {wire_cap}
Cw2 O2 VSS {wire_cap}
Cw3 O3 VSS {wire_cap}
Cw4 OUT VSS {wire_cap}
.ends
