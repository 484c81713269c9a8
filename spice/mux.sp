* Injection multiplexer ahead of the first stage
.subckt mux RINGP RINGN REF SEL INJ START INP INN REFG FBG VDD VSS

* enables
XE1 INJ SEL ISB VDD VSS mux_nand2
XE2 ISB IS VDD VSS mux_inv
XE3 START STARTB VDD VSS mux_inv

* backup edge, about one stage after the ring input
XD1 RINGP D1P VDD VSS mux_inv
XD2 D1P RDLYP VDD VSS mux_inv
* load match on RINGN
XD3 RINGN D1N VDD VSS mux_inv
XD4 D1N RDLYN VDD VSS mux_inv

* reference split
* The pass gate stands in for the inverter of the other polarity, so both
* halves see the reference edge at about the same time.
XS1 REF REFT VDD VSS mux_pass
XS2 REF RDLYP REFN VDD VSS mux_nor2

* ring legs
XR1 RINGP RINGPT VDD VSS mux_pass
XR2 RINGN RINGNT VDD VSS mux_pass

* P half: ring, reference and backup
XP1 RINGPT ISB AP VDD VSS mux_nand2
XP2 REFT IS BP VDD VSS mux_nand2
XP3 RDLYP IS CP VDD VSS mux_nand2
XP4 AP BP CP START VDD INP VDD VSS mux_out

* N half: ring, and the complement of reference or backup
XN1 RINGNT ISB AN VDD VSS mux_nand2
XN2 REFN IS BN VDD VSS mux_nand2
XN4 AN BN VDD VSS STARTB INN VDD VSS mux_out

* reference leg replica
XG1 REF REFT2 VDD VSS mux_pass
XG2 REFT2 VDD BG VDD VSS mux_nand2
XG3 VDD BG VDD VSS VDD REFG VDD VSS mux_out
XG4 REFG VDD VSS mux_load

* ring leg replica, passed during SEL
XF1 RINGP RINGPT2 VDD VSS mux_pass
XF2 RINGPT2 SEL AF VDD VSS mux_nand2
XF3 AF VDD VDD VSS VDD FBG VDD VSS mux_out
XF4 FBG VDD VSS mux_load

* wire loads
Cw1 ISB VSS {wire_cap}
Cw2 IS VSS {wire_cap}
Cw3 STARTB VSS {wire_cap}
Cw4 D1P VSS {wire_cap}
Cw5 RDLYP VSS {wire_cap}
Cw6 D1N VSS {wire_cap}
Cw7 RDLYN VSS {wire_cap}
Cw8 REFT VSS {wire_cap}
Cw9 REFN VSS {wire_cap}
Cw10 RINGPT VSS {wire_cap}
Cw11 RINGNT VSS {wire_cap}
Cw12 AP VSS {wire_cap}
Cw13 BP VSS {wire_cap}
Cw14 CP VSS {wire_cap}
Cw15 AN VSS {wire_cap}
Cw16 BN VSS {wire_cap}
Cw17 REFT2 VSS {wire_cap}
Cw18 BG VSS {wire_cap}
Cw19 RINGPT2 VSS {wire_cap}
Cw20 AF VSS {wire_cap}
Cw21 INP VSS {wire_cap}
Cw22 INN VSS {wire_cap}
Cw23 REFG VSS {wire_cap}
Cw24 FBG VSS {wire_cap}
.ends

* mux gates
.subckt mux_inv A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=2
Nn Y A VSS VSS nmos_rvt l=20n nfin=2
.ends

.subckt mux_pass A Y VDD VSS
Np Y VSS A VDD pmos_rvt l=20n nfin=2   $ sized with the reference inverter for equal delay
Nn Y VDD A VSS nmos_rvt l=20n nfin=2
.ends

.subckt mux_nand2 A B Y VDD VSS
Npa Y A VDD VDD pmos_rvt l=20n nfin=2
Npb Y B VDD VDD pmos_rvt l=20n nfin=2
Nna Y A S1 VSS nmos_rvt l=20n nfin=4   $ signal input next to the output
Nnb S1 B VSS VSS nmos_rvt l=20n nfin=4   $ two in series
Cw1 S1 VSS {wire_cap}
.ends

.subckt mux_nor2 A B Y VDD VSS
Npa Y A S1 VDD pmos_rvt l=20n nfin=2
Npb S1 B VDD VDD pmos_rvt l=20n nfin=2
Nna Y A VSS VSS nmos_rvt l=20n nfin=2
Nnb Y B VSS VSS nmos_rvt l=20n nfin=2
Cw1 S1 VSS {wire_cap}
.ends

* Three-input NAND with a force-low input FL and a force-high input FH (active
* low). Both halves carry both, tied off where unused, so INP and INN see the
* same gate.
.subckt mux_out A B C FL FH Y VDD VSS
Npl U FL VDD VDD pmos_rvt l=20n nfin=6
Npa Y A U VDD pmos_rvt l=20n nfin=3
Npb Y B U VDD pmos_rvt l=20n nfin=3
Npc Y C U VDD pmos_rvt l=20n nfin=3
Nph Y FH VDD VDD pmos_rvt l=20n nfin=1     $ static force only
Nna Y A S1 VSS nmos_rvt l=20n nfin=4      $ four in series
Nnb S1 B S2 VSS nmos_rvt l=20n nfin=4
Nnc S2 C S3 VSS nmos_rvt l=20n nfin=4
Nnh S3 FH VSS VSS nmos_rvt l=20n nfin=4
Nnl Y FL VSS VSS nmos_rvt l=20n nfin=1     $ static force only
Cw1 U VSS {wire_cap}
Cw2 S1 VSS {wire_cap}
Cw3 S2 VSS {wire_cap}
Cw4 S3 VSS {wire_cap}
.ends

* Input load of one stage half, for the replicas
.subckt mux_load A VDD VSS
Npu Y A VDD VDD pmos_rvt l=20n nfin=3
Nnu Y A VSS VSS nmos_rvt l=20n nfin=3
Nps Y A VDD VDD pmos_rvt l=20n nfin=2
Nns Y A VSS VSS nmos_rvt l=20n nfin=2
Cw1 Y VSS {wire_cap}
.ends
