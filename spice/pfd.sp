* Tri-state PFD with lead arbiter and lock window
.subckt pfd REFG FBG RSTB UP UPB DN DNB LEAD WIN VDD VSS

* input buffers, identical for both edges
* Every gate between REFG (FBG) and the flop output is built of repeated
* units, 2, 4, 6 and 6 along the path. Mismatch is drawn per device, so
* the units average it as a gate of that many times the area would. The
* REFG to FBG delay difference, which LEAD and the pump both see and the
* trim can't null, falls from 1.6 to 0.44 ps sigma at ss for 10 mV of
* threshold sigma (30 seeded draws of the PFD alone). The master gates and
* their clock inverters stay single, since they settle while the clock is
* low, off the timed path.
XbR1a REFG  RA    VDD VSS pfd_inv
XbR1b REFG  RA    VDD VSS pfd_inv
XbR2a RA    RCK   VDD VSS pfd_inv
XbR2b RA    RCK   VDD VSS pfd_inv
XbR2c RA    RCK   VDD VSS pfd_inv
XbR2d RA    RCK   VDD VSS pfd_inv
XbF1a FBG   FA    VDD VSS pfd_inv
XbF1b FBG   FA    VDD VSS pfd_inv
XbF2a FA    FCK   VDD VSS pfd_inv
XbF2b FA    FCK   VDD VSS pfd_inv
XbF2c FA    FCK   VDD VSS pfd_inv
XbF2d FA    FCK   VDD VSS pfd_inv

* UP flop, D tied high
* The master sets while the clock is low and the slave passes it while the
* clock is high. Reset clears both, so a reset that ends with the clock still
* high leaves the flop low until the next rising edge.
XuC   RCK   UCKB  VDD VSS pfd_inv
XuM1  RST   UMB   UM    VDD VSS pfd_nor2
XuM2  UCKB  UM    UMB   VDD VSS pfd_nor2
XuS1a RCK   UM    UQ    UQB   VDD VSS pfd_aoi21
XuS1b RCK   UM    UQ    UQB   VDD VSS pfd_aoi21
XuS1c RCK   UM    UQ    UQB   VDD VSS pfd_aoi21
XuS1d RCK   UM    UQ    UQB   VDD VSS pfd_aoi21
XuS1e RCK   UM    UQ    UQB   VDD VSS pfd_aoi21
XuS1f RCK   UM    UQ    UQB   VDD VSS pfd_aoi21
XuS2a RST   UQB   UQ    VDD VSS pfd_nor2
XuS2b RST   UQB   UQ    VDD VSS pfd_nor2
XuS2c RST   UQB   UQ    VDD VSS pfd_nor2
XuS2d RST   UQB   UQ    VDD VSS pfd_nor2
XuS2e RST   UQB   UQ    VDD VSS pfd_nor2
XuS2f RST   UQB   UQ    VDD VSS pfd_nor2

* DN flop
XdC   FCK   DCKB  VDD VSS pfd_inv
XdM1  RST   DMB   DM    VDD VSS pfd_nor2
XdM2  DCKB  DM    DMB   VDD VSS pfd_nor2
XdS1a FCK   DM    DQ    DQB   VDD VSS pfd_aoi21
XdS1b FCK   DM    DQ    DQB   VDD VSS pfd_aoi21
XdS1c FCK   DM    DQ    DQB   VDD VSS pfd_aoi21
XdS1d FCK   DM    DQ    DQB   VDD VSS pfd_aoi21
XdS1e FCK   DM    DQ    DQB   VDD VSS pfd_aoi21
XdS1f FCK   DM    DQ    DQB   VDD VSS pfd_aoi21
XdS2a RST   DQB   DQ    VDD VSS pfd_nor2
XdS2b RST   DQB   DQ    VDD VSS pfd_nor2
XdS2c RST   DQB   DQ    VDD VSS pfd_nor2
XdS2d RST   DQB   DQ    VDD VSS pfd_nor2
XdS2e RST   DQB   DQ    VDD VSS pfd_nor2
XdS2f RST   DQB   DQ    VDD VSS pfd_nor2

* reset through a delay, and held while RSTB is low
* The delay keeps both pump sides on for a full turn-on of their gates, which
* removes the dead zone.
XrA   UQ    DQ    NA    VDD VSS pfd_nand2
XrD1  NA    ND1   VDD VSS pfd_inv
XrD2  ND1   ND2   VDD VSS pfd_inv
XrD3  ND2   ND3   VDD VSS pfd_inv
XrD4  ND3   ND    VDD VSS pfd_inv
XrB   ND    RSTB  RST   VDD VSS pfd_nand2

* capture strobe, after the window arbiters have settled
* RSTB low holds the strobe and sets the lead latch, so reset gives known outputs.
XsT1  ND    ST1   VDD VSS pfd_inv
XsT2  ST1   ST2   VDD VSS pfd_inv
XsT3  ST2   RSTB  STB   VDD VSS pfd_nand2
XsT4  STB   STBB  VDD VSS pfd_inv

* lead: arbiter on the two flops, low output wins, then a latch that
* keeps the decision once the reset has cleared the flops
XlA   UQ    LAB   LAA   VDD VSS pfd_nand2
XlB   DQ    LAA   LAB   VDD VSS pfd_nand2
XlC   LAA   PB    RSTB  P     VDD VSS pfd_nand3
XlD   LAB   P     PB    VDD VSS pfd_nand2

* window edges, each clock about 30 ps late against a matched copy
* The delay is R times a gate capacitance, because only the resistor spreads
* over corners and inverter delay spreads twice as much. The undelayed copies
* pass the same two inverters, so the window holds only the RC part.
XwR1  RCK   RW1   VDD VSS pfd_inv
Rw1   RW1   RW2   {35k*res_scale}
Nwc1  VSS   RW2   VSS  VSS nmos_rvt l=40n nfin=8   $ gate capacitance, no corner spread
XwR2  RW2   RDL   VDD VSS pfd_inv
XwR3  RCK   RU1   VDD VSS pfd_inv
XwR4  RU1   RUN   VDD VSS pfd_inv
XwF1  FCK   FW1   VDD VSS pfd_inv
Rw2   FW1   FW2   {35k*res_scale}
Nwc2  VSS   FW2   VSS  VSS nmos_rvt l=40n nfin=8
XwF2  FW2   FDL   VDD VSS pfd_inv
XwF3  FCK   FU1   VDD VSS pfd_inv
XwF4  FU1   FUN   VDD VSS pfd_inv

* window arbiters, low output wins
XaA1  RUN   AB1   AA1   VDD VSS pfd_nand2
XaB1  FDL   AA1   AB1   VDD VSS pfd_nand2
XaA2  FUN   AB2   AA2   VDD VSS pfd_nand2
XaB2  RDL   AA2   AB2   VDD VSS pfd_nand2
XaW   AA1   AA2   WP    VDD VSS pfd_nor2

* window hold, open while both clocks agree
* An arbiter keeps its decision only while both of its clocks are high, and a
* ring-width FBG pulse (80 to 110 ps) ends before the strobe closes. This latch
* is steered from the first buffer stage, so it closes about three gates before
* a falling clock reaches WP. It opens again once both clocks are low, where WP
* is low, so a compare whose clocks never overlap reads low.
XhE   RA    FCK   FA    RCK   WHE   VDD VSS pfd_aoi22   $ one input on each buffer stage, both sides alike
XhEB  WHE   WHEB  VDD VSS pfd_inv
Nht1  WP    WHE   WH    VSS nmos_rvt l=20n nfin=2   $ as the output latches
Nht2  WP    WHEB  WH    VDD pmos_rvt l=20n nfin=2
XhI1  WH    WHB   VDD VSS pfd_inv
XhI2  WHB   WHF   VDD VSS pfd_inv
Nht3  WHF   WHEB  WH    VSS nmos_rvt l=20n nfin=2
Nht4  WHF   WHE   WH    VDD pmos_rvt l=20n nfin=2

* output latches, open during the strobe
Nlt1  P     STB   LL    VSS nmos_rvt l=20n nfin=2
Nlt2  P     STBB  LL    VDD pmos_rvt l=20n nfin=2
XlI1  LL    LLB   VDD VSS pfd_inv
XlI2  LLB   LLF   VDD VSS pfd_inv
Nlt3  LLF   STBB  LL    VSS nmos_rvt l=20n nfin=2
Nlt4  LLF   STB   LL    VDD pmos_rvt l=20n nfin=2
XlO   LLB   LEAD  VDD VSS pfd_inv
Nwt1  WH    STB   WL    VSS nmos_rvt l=20n nfin=2
Nwt2  WH    STBB  WL    VDD pmos_rvt l=20n nfin=2
XwI1  WL    WLB   VDD VSS pfd_inv
XwI2  WLB   WLF   VDD VSS pfd_inv
Nwt3  WLF   STBB  WL    VSS nmos_rvt l=20n nfin=2
Nwt4  WLF   STB   WL    VDD pmos_rvt l=20n nfin=2
XwO   WLB   WIN   VDD VSS pfd_inv

* pump drivers
* Each complement passes an always-on transmission gate in place of the first
* inverter, so UP and UPB (DN and DNB) cross within a picosecond and the
* pump's pull-up and pass gate never conduct together for long.
XoU1  UQ    UO1   VDD VSS pfd_inv
XoU2  UO1   UP    VDD VSS pfd_inv4
NoU3  UQ    VDD   UO3   VSS nmos_rvt l=20n nfin=2
NoU4  UQ    VSS   UO3   VDD pmos_rvt l=20n nfin=2
XoU4  UO3   UPB   VDD VSS pfd_inv4
XoD1  DQ    DO1   VDD VSS pfd_inv
XoD2  DO1   DN    VDD VSS pfd_inv4
NoD3  DQ    VDD   DO3   VSS nmos_rvt l=20n nfin=2
NoD4  DQ    VSS   DO3   VDD pmos_rvt l=20n nfin=2
XoD4  DO3   DNB   VDD VSS pfd_inv4

* wire loads
Cw1  RA   VSS {wire_cap}
Cw2  RCK  VSS {wire_cap}
Cw3  FA   VSS {wire_cap}
Cw4  FCK  VSS {wire_cap}
Cw5  UCKB VSS {wire_cap}
Cw6  UM   VSS {wire_cap}
Cw7  UMB  VSS {wire_cap}
Cw8  UQ   VSS {wire_cap}
Cw9  UQB  VSS {wire_cap}
Cw10 DCKB VSS {wire_cap}
Cw11 DM   VSS {wire_cap}
Cw12 DMB  VSS {wire_cap}
Cw13 DQ   VSS {wire_cap}
Cw14 DQB  VSS {wire_cap}
Cw15 NA   VSS {wire_cap}
Cw16 ND1  VSS {wire_cap}
Cw17 ND2  VSS {wire_cap}
Cw18 ND3  VSS {wire_cap}
Cw19 ND   VSS {wire_cap}
Cw20 RST  VSS {wire_cap}
Cw21 ST1  VSS {wire_cap}
Cw22 ST2  VSS {wire_cap}
Cw23 STB  VSS {wire_cap}
Cw24 STBB VSS {wire_cap}
Cw25 P    VSS {wire_cap}
Cw54 LAA  VSS {wire_cap}
Cw55 LAB  VSS {wire_cap}
Cw56 RU1  VSS {wire_cap}
Cw57 RUN  VSS {wire_cap}
Cw58 FU1  VSS {wire_cap}
Cw59 FUN  VSS {wire_cap}
Cw26 PB   VSS {wire_cap}
Cw27 RW1  VSS {wire_cap}
Cw28 RW2  VSS {wire_cap}
Cw29 RDL  VSS {wire_cap}
Cw30 FW1  VSS {wire_cap}
Cw31 FW2  VSS {wire_cap}
Cw32 FDL  VSS {wire_cap}
Cw33 AA1  VSS {wire_cap}
Cw34 AB1  VSS {wire_cap}
Cw35 AA2  VSS {wire_cap}
Cw36 AB2  VSS {wire_cap}
Cw37 WP   VSS {wire_cap}
Cw38 LL   VSS {wire_cap}
Cw39 LLB  VSS {wire_cap}
Cw40 LLF  VSS {wire_cap}
Cw41 WL   VSS {wire_cap}
Cw42 WLB  VSS {wire_cap}
Cw43 WLF  VSS {wire_cap}
Cw44 UO1  VSS {wire_cap}
Cw45 UO3  VSS {wire_cap}
Cw46 DO1  VSS {wire_cap}
Cw47 DO3  VSS {wire_cap}
Cw48 UP   VSS {wire_cap}
Cw49 UPB  VSS {wire_cap}
Cw50 DN   VSS {wire_cap}
Cw51 DNB  VSS {wire_cap}
Cw52 LEAD VSS {wire_cap}
Cw53 WIN  VSS {wire_cap}
Cw60 WHE  VSS {wire_cap}
Cw61 WHEB VSS {wire_cap}
Cw62 WH   VSS {wire_cap}
Cw63 WHB  VSS {wire_cap}
Cw64 WHF  VSS {wire_cap}
.ends

* gates used only by the PFD
.subckt pfd_inv A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=2
Nn Y A VSS VSS nmos_rvt l=20n nfin=2
.ends

.subckt pfd_inv4 A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=4   $ drives the pump's switch gates
Nn Y A VSS VSS nmos_rvt l=20n nfin=4
.ends

.subckt pfd_nand2 A B Y VDD VSS
Npa Y A VDD VDD pmos_rvt l=20n nfin=2
Npb Y B VDD VDD pmos_rvt l=20n nfin=2
Nna Y A S   VSS nmos_rvt l=20n nfin=3
Nnb S B VSS VSS nmos_rvt l=20n nfin=3
Cw1 S VSS {wire_cap}
.ends

.subckt pfd_nand3 A B C Y VDD VSS
Npa Y A VDD VDD pmos_rvt l=20n nfin=2
Npb Y B VDD VDD pmos_rvt l=20n nfin=2
Npc Y C VDD VDD pmos_rvt l=20n nfin=2
Nna Y A S   VSS nmos_rvt l=20n nfin=4
Nnb S B T   VSS nmos_rvt l=20n nfin=4
Nnc T C VSS VSS nmos_rvt l=20n nfin=4
Cw1 S VSS {wire_cap}
Cw2 T VSS {wire_cap}
.ends

.subckt pfd_nor2 A B Y VDD VSS
Npa S A VDD VDD pmos_rvt l=20n nfin=3
Npb Y B S   VDD pmos_rvt l=20n nfin=3
Nna Y A VSS VSS nmos_rvt l=20n nfin=2
Nnb Y B VSS VSS nmos_rvt l=20n nfin=2
Cw1 S VSS {wire_cap}
.ends

* Y = not (A1 and A2 or B1 and B2)
.subckt pfd_aoi22 A1 A2 B1 B2 Y VDD VSS
Npa1 S A1 VDD VDD pmos_rvt l=20n nfin=3   $ two in series, as in the aoi21
Npa2 S A2 VDD VDD pmos_rvt l=20n nfin=3
Npb1 Y B1 S   VDD pmos_rvt l=20n nfin=3
Npb2 Y B2 S   VDD pmos_rvt l=20n nfin=3
Nna1 Y A1 T   VSS nmos_rvt l=20n nfin=3
Nna2 T A2 VSS VSS nmos_rvt l=20n nfin=3
Nnb1 Y B1 U   VSS nmos_rvt l=20n nfin=3
Nnb2 U B2 VSS VSS nmos_rvt l=20n nfin=3
Cw1 S VSS {wire_cap}
Cw2 T VSS {wire_cap}
Cw3 U VSS {wire_cap}
.ends

* Y = not (A and B or C)
* C, the flop's own output, sits at the supply end of the P stack. With the
* clock's device there, a ring-width FBG falling inside the reset recharged S,
* and S kicked DQ up through the C device's gate while RST pulled it down, so DN
* ended about 1.7 ps late at ss. The loop settled 1.8 ps off for it, which no
* bench with wide clocks showed.
.subckt pfd_aoi21 A B C Y VDD VSS
Npc S C VDD VDD pmos_rvt l=20n nfin=3
Npa Y A S   VDD pmos_rvt l=20n nfin=3
Npb Y B S   VDD pmos_rvt l=20n nfin=3
Nna Y A T   VSS nmos_rvt l=20n nfin=3
Nnb T B VSS VSS nmos_rvt l=20n nfin=3
Nnc Y C VSS VSS nmos_rvt l=20n nfin=2
Cw1 S VSS {wire_cap}
Cw2 T VSS {wire_cap}
.ends
