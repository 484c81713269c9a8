* Gate-switched charge pump
.subckt pump UP UPB DN DNB VCTRL IREP IBN IBP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 EN VDD VSS

* enable and code decode
Nen1   ENB   EN    VDD   VDD pmos_rvt l=20n nfin=2
Nen2   ENB   EN    VSS   VSS nmos_rvt l=20n nfin=2
Nic1   GB    ICP1  VDD   VDD pmos_rvt l=20n nfin=2
Nic2   GB    ICP1  VSS   VSS nmos_rvt l=20n nfin=2
Nic3   GA    ICP1  VDD   VDD pmos_rvt l=20n nfin=2
Nic4   GA    ICP0  VDD   VDD pmos_rvt l=20n nfin=2
Nic5   GA    ICP1  NA1   VSS nmos_rvt l=20n nfin=2
Nic6   NA1   ICP0  VSS   VSS nmos_rvt l=20n nfin=2
Nic7   NC1   ICP1  VDD   VDD pmos_rvt l=20n nfin=2
Nic8   GC    ICP0  NC1   VDD pmos_rvt l=20n nfin=2
Nic9   GC    ICP1  VSS   VSS nmos_rvt l=20n nfin=2
Nic10  GC    ICP0  VSS   VSS nmos_rvt l=20n nfin=2

* floors, IBN and IBP summed in one NMOS diode and sunk from the P branch
Nfi1   IBN   IBN   VDD   VDD pmos_rvt l=40n nfin=1
Nfi2   IBN   IBN   VDD   VDD pmos_rvt l=40n nfin=1
Nfi3   IBN   IBN   VDD   VDD pmos_rvt l=40n nfin=1
Nfi4   IBN   IBN   VDD   VDD pmos_rvt l=40n nfin=1
Nfi5   IBN   IBN   VDD   VDD pmos_rvt l=40n nfin=1
Nfi6   IBP   IBN   VDD   VDD pmos_rvt l=40n nfin=1
Nfi7   IBP   IBN   VDD   VDD pmos_rvt l=40n nfin=1
Nfi8   IBP   IBN   VDD   VDD pmos_rvt l=40n nfin=1
Nfi9   IBP   IBN   VDD   VDD pmos_rvt l=40n nfin=1
Nfi10  IBP   IBN   VDD   VDD pmos_rvt l=40n nfin=1
Nfl1   IBP   IBP   VSS   VSS nmos_rvt l=40n nfin=1
Nfl2   IBP   IBP   VSS   VSS nmos_rvt l=40n nfin=1
Nfl3   IBP   IBP   VSS   VSS nmos_rvt l=40n nfin=1
Nfl4   IBP   IBP   VSS   VSS nmos_rvt l=40n nfin=1
Nfl5   IBP   IBP   VSS   VSS nmos_rvt l=40n nfin=1
Nfl6   IREP  IBP   VSS   VSS nmos_rvt l=40n nfin=1
Nfl7   IREP  IBP   VSS   VSS nmos_rvt l=40n nfin=1
Nfl8   IREP  IBP   VSS   VSS nmos_rvt l=40n nfin=1
Nfl9   IREP  IBP   VSS   VSS nmos_rvt l=40n nfin=1
Nfl10  IREP  IBP   VSS   VSS nmos_rvt l=40n nfin=1

* P bias branch on the IREP pin, IREP plus both floors
* Seven diode units always, plus groups of 3, 4 and 6 switched in by ICP,
* so the output to branch ratio steps 2, 1.4, 1 and 0.7.
Nd1    IREP  IREP  VDD   VDD pmos_rvt l=40n nfin=1 $ same unit as the sources
Nd2    IREP  IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nd3    IREP  IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nd4    IREP  IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nd5    IREP  IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nd6    IREP  IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nd7    IREP  IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nda1   DA    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nda2   DA    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nda3   DA    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ndb1   DB    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ndb2   DB    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ndb3   DB    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ndb4   DB    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ndc1   DC    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ndc2   DC    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ndc3   DC    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ndc4   DC    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ndc5   DC    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ndc6   DC    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nsa    DA    GA    IREP  VSS nmos_rvt l=20n nfin=4 $ drain-side switch: its drop only moves the units' DIBL
Nsb    DB    GB    IREP  VSS nmos_rvt l=20n nfin=4
Nsc    DC    GC    IREP  VSS nmos_rvt l=20n nfin=4
Cbp    IREP  VDD  {200f*cap_scale}                  $ reservoir, over 100 times the switched gate

* P sources, gate switched
Nup1   VCTRL VX    VDD   VDD pmos_rvt l=40n nfin=2 $ ten instances for matching
Nup2   VCTRL VX    VDD   VDD pmos_rvt l=40n nfin=2
Nup3   VCTRL VX    VDD   VDD pmos_rvt l=40n nfin=2
Nup4   VCTRL VX    VDD   VDD pmos_rvt l=40n nfin=2
Nup5   VCTRL VX    VDD   VDD pmos_rvt l=40n nfin=2
Nup6   VCTRL VX    VDD   VDD pmos_rvt l=40n nfin=2
Nup7   VCTRL VX    VDD   VDD pmos_rvt l=40n nfin=2
Nup8   VCTRL VX    VDD   VDD pmos_rvt l=40n nfin=2
Nup9   VCTRL VX    VDD   VDD pmos_rvt l=40n nfin=2
Nup10  VCTRL VX    VDD   VDD pmos_rvt l=40n nfin=2
Nxs1   VX    UP    XI    VSS nmos_rvt l=20n nfin=4
Nxs2   VX    UPB   XI    VDD pmos_rvt l=20n nfin=4
Nxs3   VX    UP    VDD   VDD pmos_rvt l=20n nfin=4

* park, P side
* The enable switch sits between the bias and the UP switch, so UP still reaches
* the source gates through the same devices and EN adds no logic delay. On the
* gate side it added charge sharing that gave UP about 1.5 ps more than DN.
* Parked, XI is held at VDD, so VX stays there whatever UP does, and IREP
* stays biased.
Nxe1   XI    EN    IREP  VSS nmos_rvt l=20n nfin=8 $ twice the UP switch, so its series drop is small
Nxe2   XI    ENB   IREP  VDD pmos_rvt l=20n nfin=8
Nxe3   XI    EN    VDD   VDD pmos_rvt l=20n nfin=2

* P replica at VCTRL, seven fixed units plus the trim DAC
Nrp1   REP   IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nrp2   REP   IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nrp3   REP   IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nrp4   REP   IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nrp5   REP   IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nrp6   REP   IREP  VDD   VDD pmos_rvt l=40n nfin=1
Nrp7   REP   IREP  VDD   VDD pmos_rvt l=40n nfin=1

* trim bias, 3/32 of a unit per fin
Ntc1   TN    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ntc2   TN    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ntc3   TN    IREP  VDD   VDD pmos_rvt l=40n nfin=1
Ntn1   TN    TN    VSS   VSS nmos_rvt l=40n nfin=1
Ntn2   TN    TN    VSS   VSS nmos_rvt l=40n nfin=1
Ntn3   TN    TN    VSS   VSS nmos_rvt l=40n nfin=1
Ntn4   TN    TN    VSS   VSS nmos_rvt l=40n nfin=1
Ntn5   TN    TN    VSS   VSS nmos_rvt l=40n nfin=1
Ntn6   VBT   TN    VSS   VSS nmos_rvt l=40n nfin=1
Ntn7   VBT   TN    VSS   VSS nmos_rvt l=40n nfin=1
Ntn8   VBT   TN    VSS   VSS nmos_rvt l=40n nfin=1
Ntn9   VBT   TN    VSS   VSS nmos_rvt l=40n nfin=1
Ntn10  VBT   TN    VSS   VSS nmos_rvt l=40n nfin=1
Ntp1   VBT   VBT   VDD   VDD pmos_rvt l=40n nfin=8
Ntp2   VBT   VBT   VDD   VDD pmos_rvt l=40n nfin=8
Ntp3   VBT   VBT   VDD   VDD pmos_rvt l=40n nfin=8
Ntp4   VBT   VBT   VDD   VDD pmos_rvt l=40n nfin=8

* trim DAC, binary in fins, switched at the drain
Nt0    T0    VBT   VDD   VDD pmos_rvt l=40n nfin=1
Nt1    T1    VBT   VDD   VDD pmos_rvt l=40n nfin=2
Nt2    T2    VBT   VDD   VDD pmos_rvt l=40n nfin=4
Nt3    T3    VBT   VDD   VDD pmos_rvt l=40n nfin=8
Nt4a   T4    VBT   VDD   VDD pmos_rvt l=40n nfin=8
Nt4b   T4    VBT   VDD   VDD pmos_rvt l=40n nfin=8
Nt5a   T5    VBT   VDD   VDD pmos_rvt l=40n nfin=8
Nt5b   T5    VBT   VDD   VDD pmos_rvt l=40n nfin=8
Nt5c   T5    VBT   VDD   VDD pmos_rvt l=40n nfin=8
Nt5d   T5    VBT   VDD   VDD pmos_rvt l=40n nfin=8
Nw0n   T0    TRIM0 REP   VSS nmos_rvt l=20n nfin=2
Nw0p   T0    TB0   REP   VDD pmos_rvt l=20n nfin=2
Nw1n   T1    TRIM1 REP   VSS nmos_rvt l=20n nfin=2
Nw1p   T1    TB1   REP   VDD pmos_rvt l=20n nfin=2
Nw2n   T2    TRIM2 REP   VSS nmos_rvt l=20n nfin=2
Nw2p   T2    TB2   REP   VDD pmos_rvt l=20n nfin=2
Nw3n   T3    TRIM3 REP   VSS nmos_rvt l=20n nfin=2
Nw3p   T3    TB3   REP   VDD pmos_rvt l=20n nfin=2
Nw4n   T4    TRIM4 REP   VSS nmos_rvt l=20n nfin=2
Nw4p   T4    TB4   REP   VDD pmos_rvt l=20n nfin=2
Nw5n   T5    TRIM5 REP   VSS nmos_rvt l=20n nfin=2
Nw5p   T5    TB5   REP   VDD pmos_rvt l=20n nfin=2
Ni0p   TB0   TRIM0 VDD   VDD pmos_rvt l=20n nfin=2
Ni0n   TB0   TRIM0 VSS   VSS nmos_rvt l=20n nfin=2
Ni1p   TB1   TRIM1 VDD   VDD pmos_rvt l=20n nfin=2
Ni1n   TB1   TRIM1 VSS   VSS nmos_rvt l=20n nfin=2
Ni2p   TB2   TRIM2 VDD   VDD pmos_rvt l=20n nfin=2
Ni2n   TB2   TRIM2 VSS   VSS nmos_rvt l=20n nfin=2
Ni3p   TB3   TRIM3 VDD   VDD pmos_rvt l=20n nfin=2
Ni3n   TB3   TRIM3 VSS   VSS nmos_rvt l=20n nfin=2
Ni4p   TB4   TRIM4 VDD   VDD pmos_rvt l=20n nfin=2
Ni4n   TB4   TRIM4 VSS   VSS nmos_rvt l=20n nfin=2
Ni5p   TB5   TRIM5 VDD   VDD pmos_rvt l=20n nfin=2
Ni5n   TB5   TRIM5 VSS   VSS nmos_rvt l=20n nfin=2

* N replica at VCTRL
Nrn1   REP   VBN   VSS   VSS nmos_rvt l=40n nfin=2
Nrn2   REP   VBN   VSS   VSS nmos_rvt l=40n nfin=2
Nrn3   REP   VBN   VSS   VSS nmos_rvt l=40n nfin=2
Nrn4   REP   VBN   VSS   VSS nmos_rvt l=40n nfin=2
Nrn5   REP   VBN   VSS   VSS nmos_rvt l=40n nfin=2

* replica reference, VCTRL capped at VHI
* Above the usable range the P replica would source nothing with its drain at
* VCTRL, and the amplifier would turn DN off with it, so the loop could never
* leave the top rail. There the reference switches to VHI, which sits at or
* above VDD - 0.15 V at every corner, so DN keeps the current of a drain at VHI.
* The switch-over happens where VCTRL equals VHI, so the reference is
* continuous and the comparator needs no hysteresis.
Rh1    VDD   VHI   {100k*res_scale}
Rh2    VHI   VSS   {400k*res_scale}
Rh3    VDD   VHC   {100k*res_scale}                  $ own divider: a comparator on VHI had a second DC state
Rh4    VHC   VSS   {400k*res_scale}
Nh0    TH    IBP   VSS   VSS nmos_rvt l=40n nfin=1
Nh1    HA    VHC   TH    VSS nmos_slvt l=40n nfin=1
Nh2    HB    VCTRL TH    VSS nmos_slvt l=40n nfin=1
Nh3    HA    HA    VDD   VDD pmos_rvt l=40n nfin=1
Nh4    HB    HA    VDD   VDD pmos_rvt l=40n nfin=1
Nh5    HI    HB    VDD   VDD pmos_rvt l=20n nfin=1
Nh6    HI    HB    VSS   VSS nmos_rvt l=20n nfin=1
Nh7    HIB   HI    VDD   VDD pmos_rvt l=20n nfin=1
Nh8    HIB   HI    VSS   VSS nmos_rvt l=20n nfin=1
Nvr1   VREF  HIB   VCTRL VSS nmos_rvt l=20n nfin=1 $ one fin, since VHI leaks into VCTRL through it
Nvr2   VREF  HI    VCTRL VDD pmos_rvt l=20n nfin=1
Nvr3   VREF  HI    VHI   VSS nmos_rvt l=20n nfin=1
Nvr4   VREF  HIB   VHI   VDD pmos_rvt l=20n nfin=1

* replica amplifier, complementary inputs for the whole control range
* It sets VBN so that the N replica sinks what the P replica sources with
* its drain at VREF, which keeps DN equal to UP wherever VCTRL sits in the
* usable range. Each pair has low-threshold diode loads, so it stays saturated
* at its own end of the range, and both halves fold into VBN.
* Every device is four times its first size, so VBN slews about 75 mV/ns and
* settles within two reference cycles of power-up, where it took 22 ns before.
* Output mirrors of 1:4 alone rang at ff, so the whole amplifier is scaled.
Nan0   TA    IBP   VSS   VSS nmos_rvt l=40n nfin=4
Nan1   XA    REP   TA    VSS nmos_slvt l=40n nfin=8
Nan2   XA2   VREF  TA    VSS nmos_slvt l=40n nfin=8
Nan3   XA    XA    VDD   VDD pmos_slvt l=40n nfin=4
Nan4   VBN   XA    VDD   VDD pmos_slvt l=40n nfin=4
Nan5   XA2   XA2   VDD   VDD pmos_slvt l=40n nfin=4
Nan6   XC    XA2   VDD   VDD pmos_slvt l=40n nfin=4
Nan7   XC    XC    VSS   VSS nmos_slvt l=40n nfin=4
Nan8   VBN   XC    VSS   VSS nmos_slvt l=40n nfin=4
Nap0   TB    IREP  VDD   VDD pmos_rvt l=40n nfin=4
Nap1   XB    REP   TB    VDD pmos_slvt l=40n nfin=8
Nap2   XB2   VREF  TB    VDD pmos_slvt l=40n nfin=8
Nap3   XB    XB    VSS   VSS nmos_slvt l=40n nfin=4
Nap4   VBN   XB    VSS   VSS nmos_slvt l=40n nfin=4
Nap5   XB2   XB2   VSS   VSS nmos_slvt l=40n nfin=4
Nap6   XD    XB2   VSS   VSS nmos_slvt l=40n nfin=4
Nap7   XD    XD    VDD   VDD pmos_slvt l=40n nfin=4
Nap8   VBN   XD    VDD   VDD pmos_slvt l=40n nfin=4
Cbn    VBN  VSS  {200f*cap_scale}                  $ reservoir and the amplifier's dominant pole

* N sources, gate switched
Ndn1   VCTRL VY    VSS   VSS nmos_rvt l=40n nfin=2 $ ten instances for matching
Ndn2   VCTRL VY    VSS   VSS nmos_rvt l=40n nfin=2
Ndn3   VCTRL VY    VSS   VSS nmos_rvt l=40n nfin=2
Ndn4   VCTRL VY    VSS   VSS nmos_rvt l=40n nfin=2
Ndn5   VCTRL VY    VSS   VSS nmos_rvt l=40n nfin=2
Ndn6   VCTRL VY    VSS   VSS nmos_rvt l=40n nfin=2
Ndn7   VCTRL VY    VSS   VSS nmos_rvt l=40n nfin=2
Ndn8   VCTRL VY    VSS   VSS nmos_rvt l=40n nfin=2
Ndn9   VCTRL VY    VSS   VSS nmos_rvt l=40n nfin=2
Ndn10  VCTRL VY    VSS   VSS nmos_rvt l=40n nfin=2
Nys1   VY    DN    YI    VSS nmos_rvt l=20n nfin=4
Nys2   VY    DNB   YI    VDD pmos_rvt l=20n nfin=4
Nys3   VY    DNB   VSS   VSS nmos_rvt l=20n nfin=4

* park, N side
Nye1   YI    EN    VBN   VSS nmos_rvt l=20n nfin=8
Nye2   YI    ENB   VBN   VDD pmos_rvt l=20n nfin=8
Nye3   YI    ENB   VSS   VSS nmos_rvt l=20n nfin=2

* wire loads
Cw1  ENB VSS {wire_cap}
Cw2  GA  VSS {wire_cap}
Cw3  GB  VSS {wire_cap}
Cw4  GC  VSS {wire_cap}
Cw5  NA1 VSS {wire_cap}
Cw6  NC1 VSS {wire_cap}
Cw8  DA  VSS {wire_cap}
Cw9  DB  VSS {wire_cap}
Cw10 DC  VSS {wire_cap}
Cw11 VX  VSS {wire_cap}
Cw12 REP VSS {wire_cap}
Cw13 TN  VSS {wire_cap}
Cw14 VBT VSS {wire_cap}
Cw15 T0  VSS {wire_cap}
Cw16 T1  VSS {wire_cap}
Cw17 T2  VSS {wire_cap}
Cw18 T3  VSS {wire_cap}
Cw19 T4  VSS {wire_cap}
Cw20 T5  VSS {wire_cap}
Cw21 TB0 VSS {wire_cap}
Cw22 TB1 VSS {wire_cap}
Cw23 TB2 VSS {wire_cap}
Cw24 TB3 VSS {wire_cap}
Cw25 TB4 VSS {wire_cap}
Cw26 TB5 VSS {wire_cap}
Cw27 TA  VSS {wire_cap}
Cw28 TB  VSS {wire_cap}
Cw29 XA  VSS {wire_cap}
Cw30 XB  VSS {wire_cap}
Cw37 XA2 VSS {wire_cap}
Cw38 XB2 VSS {wire_cap}
Cw39 XC  VSS {wire_cap}
Cw40 XD  VSS {wire_cap}
Cw31 VBN VSS {wire_cap}
Cw32 VY  VSS {wire_cap}
Cw33 VCTRL VSS {wire_cap}
Cw41 XI  VSS {wire_cap}
Cw42 YI  VSS {wire_cap}
Cw43 VHI VSS {wire_cap}
Cw44 TH  VSS {wire_cap}
Cw45 HA  VSS {wire_cap}
Cw46 HB  VSS {wire_cap}
Cw47 HI  VSS {wire_cap}
Cw48 HIB VSS {wire_cap}
Cw49 VREF VSS {wire_cap}
Cw50 VHC VSS {wire_cap}
.ends
