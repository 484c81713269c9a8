* Select retiming: terminal count sampled on CK, gated by CKL
.subckt retime D CK CKL CLR Q QB VDD VSS

* clock inputs
Nckp1 CKB CK VDD VDD pmos_rvt l=20n nfin=2    $ the one inverter load each phase sees
Nckn1 CKB CK VSS VSS nmos_rvt l=20n nfin=2
Nckp2 CKI CKB VDD VDD pmos_rvt l=20n nfin=2
Nckn2 CKI CKB VSS VSS nmos_rvt l=20n nfin=2
Nclp1 CLB CKL VDD VDD pmos_rvt l=20n nfin=2
Ncln1 CLB CKL VSS VSS nmos_rvt l=20n nfin=2

* clear
* The held ring leaves CK low, so FB floats and the clear pulls it high without a fight,
* as in the divider. SEL then stays low until the count has come round.
Nrp1 CLRB CLR VDD VDD pmos_rvt l=20n nfin=2
Nrn1 CLRB CLR VSS VSS nmos_rvt l=20n nfin=2

* TSPC flop, rising edge
Nfp1 S1 D VDD VDD pmos_rvt l=20n nfin=2
Nfp2 X CKI S1 VDD pmos_rvt l=20n nfin=2
Nfn1 X D VSS VSS nmos_rvt l=20n nfin=2
Nfp3 Y CKI VDD VDD pmos_rvt l=20n nfin=2
Nfn2 Y X S2 VSS nmos_rvt l=20n nfin=2
Nfn3 S2 CKI VSS VSS nmos_rvt l=20n nfin=2
Nfp4 FB Y VDD VDD pmos_rvt l=20n nfin=2
Nfn4 FB Y S3 VSS nmos_rvt l=20n nfin=2
Nfn5 S3 CKI VSS VSS nmos_rvt l=20n nfin=2
Nfcl FB CLRB VDD VDD pmos_rvt l=20n nfin=1

* static copies of the flop state
Nsp1 F FB VDD VDD pmos_rvt l=20n nfin=2
Nsn1 F FB VSS VSS nmos_rvt l=20n nfin=2
Nsp2 FS F VDD VDD pmos_rvt l=20n nfin=2
Nsn2 FS F VSS VSS nmos_rvt l=20n nfin=2

* select gate, NOR of the inverted state and the inverted phase
Ngp1 G1 FS VDD VDD pmos_rvt l=20n nfin=6     $ series pair, sized for equal edges into the mux
Ngp2 Q CLB G1 VDD pmos_rvt l=20n nfin=6
Ngn1 Q FS VSS VSS nmos_rvt l=20n nfin=3
Ngn2 Q CLB VSS VSS nmos_rvt l=20n nfin=3
Nqp QB Q VDD VDD pmos_rvt l=20n nfin=2
Nqn QB Q VSS VSS nmos_rvt l=20n nfin=2

* wire loads
Cw1 CKB VSS {wire_cap}
Cw2 CKI VSS {wire_cap}
Cw3 CLB VSS {wire_cap}
Cw4 S1 VSS {wire_cap}
Cw5 X VSS {wire_cap}
Cw6 Y VSS {wire_cap}
Cw7 S2 VSS {wire_cap}
Cw8 FB VSS {wire_cap}
Cw9 S3 VSS {wire_cap}
Cw10 F VSS {wire_cap}
Cw11 FS VSS {wire_cap}
Cw12 G1 VSS {wire_cap}
Cw13 Q VSS {wire_cap}
Cw14 QB VSS {wire_cap}
Cw15 CLRB VSS {wire_cap}
.ends
