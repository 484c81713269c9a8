* Programmable divider by 12, 16 or 20
.subckt divider CK CLR RATIO1 RATIO0 TC DIVCK VDD VSS

* clock input and buffer
Nckp1 CKB CK VDD VDD pmos_rvt l=20n nfin=2    $ the one inverter load the ring phase sees
Nckn1 CKB CK VSS VSS nmos_rvt l=20n nfin=2
Nckp2 CKI CKB VDD VDD pmos_rvt l=20n nfin=4   $ twelve clocked gates of three flops
Nckn2 CKI CKB VSS VSS nmos_rvt l=20n nfin=4

* clear
* CLR is held while START holds the ring. The held ring leaves CK low, so every flop's
* CKI or CKC is low, its output node QB floats, and the clear devices set it without a
* fight. CLR falls at least one reference edge before the mux lets the ring go, so it is
* released with no clock running. The cleared state (prescaler 00, counter 001, TC 0)
* gives the first TC on the ring's edge N - 2 after the first injected edge at each ratio.
Nclp CLRB CLR VDD VDD pmos_rvt l=20n nfin=2
Ncln CLRB CLR VSS VSS nmos_rvt l=20n nfin=2

* prescaler by 4, a two-bit Johnson ring
Xpa BN CKI CLRB VSS A VDD VSS divider_flop
Xpb A CKI CLRB VSS B VDD VSS divider_flop
Nbnp BN B VDD VDD pmos_rvt l=20n nfin=2
Nbnn BN B VSS VSS nmos_rvt l=20n nfin=2

* counter clock
Npcp1 AB A VDD VDD pmos_rvt l=20n nfin=2
Npcn1 AB A VSS VSS nmos_rvt l=20n nfin=2
Npcp2 CKC AB VDD VDD pmos_rvt l=20n nfin=2
Npcn2 CKC AB VSS VSS nmos_rvt l=20n nfin=2

* ratio decode
Nrp1 NR0 RATIO1 VDD VDD pmos_rvt l=20n nfin=2
Nrp2 NR RATIO0 NR0 VDD pmos_rvt l=20n nfin=2
Nrn1 NR RATIO1 VSS VSS nmos_rvt l=20n nfin=2
Nrn2 NR RATIO0 VSS VSS nmos_rvt l=20n nfin=2

* counter by 3, 4 or 5, a shift register X1 X2 X3 fed back through NOR(X2, RATIO1 X3 + NR X1)
* Every one of its eight states enters the count within two counter clocks at each ratio.
* Ratio 11 counts by 5, as 10 does.
Xc1 F CKC CLRB VSS X1 VDD VSS divider_flop
Xc2 X1 CKC CLRB VSS X2 VDD VSS divider_flop
Xc3 X2 CKC VDD CLR X3 VDD VSS divider_flop
Nfp1 F1 X2 VDD VDD pmos_rvt l=20n nfin=2
Nfp2 F2 RATIO1 F1 VDD pmos_rvt l=20n nfin=2
Nfp3 F2 X3 F1 VDD pmos_rvt l=20n nfin=2
Nfp4 F NR F2 VDD pmos_rvt l=20n nfin=2
Nfp5 F X1 F2 VDD pmos_rvt l=20n nfin=2
Nfn1 F X2 VSS VSS nmos_rvt l=20n nfin=2
Nfn2 F RATIO1 F3 VSS nmos_rvt l=20n nfin=2
Nfn3 F3 X3 VSS VSS nmos_rvt l=20n nfin=2
Nfn4 F NR F4 VSS nmos_rvt l=20n nfin=2
Nfn5 F4 X1 VSS VSS nmos_rvt l=20n nfin=2

* terminal count decode, state X2 X3 = 01
Nx2p X2B X2 VDD VDD pmos_rvt l=20n nfin=2
Nx2n X2B X2 VSS VSS nmos_rvt l=20n nfin=2
Nep1 EB X2B VDD VDD pmos_rvt l=20n nfin=2
Nep2 EB X3 VDD VDD pmos_rvt l=20n nfin=2
Nen1 EB X2B E1 VSS nmos_rvt l=20n nfin=2
Nen2 E1 X3 VSS VSS nmos_rvt l=20n nfin=2

* last ring cycle, prescaler at 11 in the terminal count
* The counter moves when A rises, two ring cycles before this decode is sampled, so only the
* prescaler path has to settle within one ring period.
Ntp1 T1 AB VDD VDD pmos_rvt l=20n nfin=2
Ntp2 T2 BN T1 VDD pmos_rvt l=20n nfin=2
Ntp3 DT EB T2 VDD pmos_rvt l=20n nfin=2
Ntn1 DT AB VSS VSS nmos_rvt l=20n nfin=2
Ntn2 DT BN VSS VSS nmos_rvt l=20n nfin=2
Ntn3 DT EB VSS VSS nmos_rvt l=20n nfin=2
Xtc DT CKI CLRB VSS TC VDD VSS divider_flop

* divided clock
Ndp1 X1B X1 VDD VDD pmos_rvt l=20n nfin=2
Ndn1 X1B X1 VSS VSS nmos_rvt l=20n nfin=2
Ndp2 DIVCK X1B VDD VDD pmos_rvt l=20n nfin=4  $ wire to the logic
Ndn2 DIVCK X1B VSS VSS nmos_rvt l=20n nfin=4

* wire loads
Cw1 CKB VSS {wire_cap}
Cw2 CKI VSS {wire_cap}
Cw3 CLRB VSS {wire_cap}
Cw5 BN VSS {wire_cap}
Cw6 AB VSS {wire_cap}
Cw7 CKC VSS {wire_cap}
Cw8 NR0 VSS {wire_cap}
Cw9 NR VSS {wire_cap}
Cw10 F VSS {wire_cap}
Cw11 F1 VSS {wire_cap}
Cw12 F2 VSS {wire_cap}
Cw13 F3 VSS {wire_cap}
Cw14 F4 VSS {wire_cap}
Cw18 X2B VSS {wire_cap}
Cw19 EB VSS {wire_cap}
Cw20 E1 VSS {wire_cap}
Cw21 T1 VSS {wire_cap}
Cw22 T2 VSS {wire_cap}
Cw23 DT VSS {wire_cap}
Cw25 X1B VSS {wire_cap}
Cw26 DIVCK VSS {wire_cap}
.ends

* TSPC flop, rising edge, with a clear (CLRB low) and a set (SET high) on its output node
.subckt divider_flop D CK CLRB SET Q VDD VSS
Np1 S1 D VDD VDD pmos_rvt l=20n nfin=2
Np2 X CK S1 VDD pmos_rvt l=20n nfin=2
Nn1 X D VSS VSS nmos_rvt l=20n nfin=2
Np3 Y CK VDD VDD pmos_rvt l=20n nfin=2
Nn2 Y X S2 VSS nmos_rvt l=20n nfin=2
Nn3 S2 CK VSS VSS nmos_rvt l=20n nfin=2
Np4 QB Y VDD VDD pmos_rvt l=20n nfin=2
Nn4 QB Y S3 VSS nmos_rvt l=20n nfin=2
Nn5 S3 CK VSS VSS nmos_rvt l=20n nfin=2
Np5 Q QB VDD VDD pmos_rvt l=20n nfin=2
Nn6 Q QB VSS VSS nmos_rvt l=20n nfin=2
Ncl QB CLRB VDD VDD pmos_rvt l=20n nfin=1   $ acts only while the clock is held low
Nst QB SET VSS VSS nmos_rvt l=20n nfin=1

* wire loads
Cw1 S1 VSS {wire_cap}
Cw2 X VSS {wire_cap}
Cw3 Y VSS {wire_cap}
Cw4 S2 VSS {wire_cap}
Cw5 QB VSS {wire_cap}
Cw6 S3 VSS {wire_cap}
Cw7 Q VSS {wire_cap}
.ends
