* Injection multiplexer ahead of the first stage
.subckt mux RINGP RINGN REF SEL INJ START INP INN REFG FBG VDD VSS

* enables
XE1 INJ SEL ISB VDD VSS mux_nand2
XE2 ISB IS VDD VSS mux_inv
XE3 START STARTB VDD VSS mux_inv

* backup edge, about one stage after the ring input
XD1 RINGP D1P VDD VSS mux_slow
XD2 D1P D2P VDD VSS mux_slow
XD3 D2P D3P VDD VSS mux_slow
XD4 D3P RDLYP VDD VSS mux_slow

* ring legs
XR1 RINGP R1P VDD VSS mux_inv
XR2 R1P RBP VDD VSS mux_inv
XR3 RINGN R1N VDD VSS mux_inv
XR4 R1N RBN VDD VSS mux_inv

* reference split
* Both ring legs and the P reference leg pass two inverters. The N leg
* takes the complement of the reference or the backup edge in one NOR,
* sized to match the two inverters.
XS1 REF S1P VDD VSS mux_inv
XS2 S1P REFP VDD VSS mux_inv
XS3 REF RDLYP REFN VDD VSS mux_split

* P half: ring, reference and backup
XP1 RBP ISB AP VDD VSS mux_nand2
XP2 REFP IS BP VDD VSS mux_nand2
XP3 RDLYP IS CP VDD VSS mux_nand2
XP4 AP BP CP START VDD INP VDD VSS mux_out

* N half: ring, and the complement of reference or backup
XN1 RBN ISB AN VDD VSS mux_nand2
XN2 REFN IS BN VDD VSS mux_nand2
XN4 AN BN VDD VSS STARTB INN VDD VSS mux_out

* reference leg replica
XG1 REF G1 VDD VSS mux_inv
XG2 G1 G2 VDD VSS mux_inv
XG3 G2 VDD BG VDD VSS mux_nand2
XG4 VDD BG VDD VSS VDD REFG VDD VSS mux_out
XG5 REFG VDD VSS mux_load

* ring leg replica, passed during SEL
XF1 RINGP F1 VDD VSS mux_inv
XF2 F1 F2 VDD VSS mux_inv
XF3 F2 SEL AF VDD VSS mux_nand2
XF4 AF VDD VDD VSS VDD FBG VDD VSS mux_out
XF5 FBG VDD VSS mux_load

* load match on RINGN
XM1 RINGN M1 VDD VSS mux_slow
XM2 RINGN M2 VDD VSS mux_inv

* wire loads
Cw1 ISB VSS {wire_cap}
Cw2 IS VSS {wire_cap}
Cw3 STARTB VSS {wire_cap}
Cw4 D1P VSS {wire_cap}
Cw5 D2P VSS {wire_cap}
Cw6 D3P VSS {wire_cap}
Cw7 RDLYP VSS {wire_cap}
Cw8 R1P VSS {wire_cap}
Cw9 RBP VSS {wire_cap}
Cw10 R1N VSS {wire_cap}
Cw11 RBN VSS {wire_cap}
Cw12 S1P VSS {wire_cap}
Cw13 REFP VSS {wire_cap}
Cw14 REFN VSS {wire_cap}
Cw15 AP VSS {wire_cap}
Cw16 BP VSS {wire_cap}
Cw17 CP VSS {wire_cap}
Cw18 AN VSS {wire_cap}
Cw19 BN VSS {wire_cap}
Cw20 G1 VSS {wire_cap}
Cw21 G2 VSS {wire_cap}
Cw22 BG VSS {wire_cap}
Cw23 F1 VSS {wire_cap}
Cw24 F2 VSS {wire_cap}
Cw25 AF VSS {wire_cap}
Cw26 M1 VSS {wire_cap}
Cw27 M2 VSS {wire_cap}
Cw28 INP VSS {wire_cap}
Cw29 INN VSS {wire_cap}
Cw30 REFG VSS {wire_cap}
Cw31 FBG VSS {wire_cap}
.ends

* mux gates
.subckt mux_inv A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=2
Nn Y A VSS VSS nmos_rvt l=20n nfin=2
.ends

.subckt mux_slow A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=40n nfin=1   $ long and narrow for delay, light on the ring
Nn Y A VSS VSS nmos_rvt l=40n nfin=1
.ends

.subckt mux_split A B Y VDD VSS
Npa Y A S1 VDD pmos_rvt l=20n nfin=2
Npb S1 B VDD VDD pmos_rvt l=20n nfin=2
Nna Y A VSS VSS nmos_rvt l=24n nfin=1   $ length set to match the two inverters
Nnb Y B VSS VSS nmos_rvt l=24n nfin=1
Cw1 S1 VSS {wire_cap}
.ends

.subckt mux_nand2 A B Y VDD VSS
Npa Y A VDD VDD pmos_rvt l=20n nfin=2
Npb Y B VDD VDD pmos_rvt l=20n nfin=2
Nna Y A S1 VSS nmos_rvt l=20n nfin=4   $ signal input next to the output
Nnb S1 B VSS VSS nmos_rvt l=20n nfin=4   $ two in series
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
Nps Y A VDD VDD pmos_rvt l=20n nfin=3
Nns Y A VSS VSS nmos_rvt l=20n nfin=3
Cw1 Y VSS {wire_cap}
.ends
