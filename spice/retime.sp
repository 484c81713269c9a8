* Select enable: terminal count sampled on a ring phase
.subckt retime D CK CLR Q VDD VSS

* clock input
* One inverter from the phase that falls with Q2P rising, so the flop clocks one gate
* earlier than through a buffer of Q2P.
Nckp1 CKI CK VDD VDD pmos_rvt l=20n nfin=2    $ the one inverter load each phase sees
Nckn1 CKI CK VSS VSS nmos_rvt l=20n nfin=2

* clear
* The held ring leaves CK high and CKI low, so FB floats and the clear pulls it high without
* a fight, as in the divider. SEL then stays low until the count has come round.
Nrp1 CLRB CLR VDD VDD pmos_rvt l=20n nfin=2
Nrn1 CLRB CLR VSS VSS nmos_rvt l=20n nfin=2

* TSPC flop, rising edge of CKI
Nfp1 S1 D VDD VDD pmos_rvt l=20n nfin=2
Nfp2 X CKI S1 VDD pmos_rvt l=20n nfin=2
Nfn1 X D VSS VSS nmos_rvt l=20n nfin=2
Nfp3 Y CKI VDD VDD pmos_rvt l=20n nfin=2
Nfn2 Y X S2 VSS nmos_rvt l=20n nfin=2
Nfn3 S2 CKI VSS VSS nmos_rvt l=20n nfin=2
Nfp4 FB Y VDD VDD pmos_rvt l=20n nfin=2
Nfn4 FB Y S3 VSS nmos_rvt l=20n nfin=4    $ FB's fall opens SEL, the edge the window waits on
Nfn5 S3 CKI VSS VSS nmos_rvt l=20n nfin=4
Nfcl FB CLRB VDD VDD pmos_rvt l=20n nfin=1

* enable level, into the mux's enable gate, its SEL inverter and the replica's window gates
Nqp Q FB VDD VDD pmos_rvt l=20n nfin=4
Nqn Q FB VSS VSS nmos_rvt l=20n nfin=4

* wire loads
Cw1 CKI VSS {wire_cap}
Cw2 CLRB VSS {wire_cap}
Cw3 S1 VSS {wire_cap}
Cw4 X VSS {wire_cap}
Cw5 Y VSS {wire_cap}
Cw6 S2 VSS {wire_cap}
Cw7 FB VSS {wire_cap}
Cw8 S3 VSS {wire_cap}
Cw9 Q VSS {wire_cap}
.ends
