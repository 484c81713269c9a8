* Pseudo-differential current-starved delay stage
.subckt stage INP INN OUTP OUTN VBN VBP VDD VSS

* P half, unstarved share
Npu OUTP INP VDD VDD pmos_rvt l=20n nfin=3   $ fixed share sets the band span, 16 to 30%
Nnu OUTP INP VSS VSS nmos_rvt l=20n nfin=3

* P half, starved share
Nps OUTP INP SPP VDD pmos_rvt l=20n nfin=3
Nbp SPP  VBP VDD VDD pmos_rvt l=40n nfin=24  $ starving source, long for flicker noise
Nns OUTP INP SNP VSS nmos_rvt l=20n nfin=3
Nbn SNP  VBN VSS VSS nmos_rvt l=40n nfin=24

* N half, unstarved share
Npu2 OUTN INN VDD VDD pmos_rvt l=20n nfin=3
Nnu2 OUTN INN VSS VSS nmos_rvt l=20n nfin=3

* N half, starved share
Nps2 OUTN INN SPN VDD pmos_rvt l=20n nfin=3
Nbp2 SPN  VBP VDD VDD pmos_rvt l=40n nfin=24
Nns2 OUTN INN SNN VSS nmos_rvt l=20n nfin=3
Nbn2 SNN  VBN VSS VSS nmos_rvt l=40n nfin=24

* weak cross-coupled pair
Nxp1 OUTN OUTP VDD VDD pmos_rvt l=40n nfin=1   $ weak: holds the halves apart without slowing the edges
Nxn1 OUTN OUTP VSS VSS nmos_rvt l=40n nfin=1
Nxp2 OUTP OUTN VDD VDD pmos_rvt l=40n nfin=1
Nxn2 OUTP OUTN VSS VSS nmos_rvt l=40n nfin=1

* wire loads
Cw1 OUTP VSS {wire_cap}
Cw2 OUTN VSS {wire_cap}
Cw3 SPP VSS {wire_cap}
Cw4 SNP VSS {wire_cap}
Cw5 SPN VSS {wire_cap}
Cw6 SNN VSS {wire_cap}
.ends
