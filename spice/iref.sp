* Self-biased current reference
.subckt iref EN IBN IBP VPRE VCEN VDD VSS

* enable
Nen1   ENB   EN    VDD   VDD pmos_rvt l=20n nfin=2
Nen2   ENB   EN    VSS   VSS nmos_rvt l=20n nfin=2

* PMOS mirror
Nm1    VNG   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Nm2    VNG   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Nm3    VNG   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Nm4    VNG   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Nm5    VNG   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Nm6    VPG   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Nm7    VPG   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Nm8    VPG   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Nm9    VPG   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Nm10   VPG   VPG   VDD   VDD pmos_rvt l=40n nfin=1

* beta multiplier, K = 8
Nb1    VNG   VNG   VSS   VSS nmos_rvt l=40n nfin=1
Nb2    VNG   VNG   VSS   VSS nmos_rvt l=40n nfin=1
Nb3    VNG   VNG   VSS   VSS nmos_rvt l=40n nfin=1
Nb4    VNG   VNG   VSS   VSS nmos_rvt l=40n nfin=1
Nb5    VNG   VNG   VSS   VSS nmos_rvt l=40n nfin=1
Nb6    VPG   VNG   RS    VSS nmos_rvt l=40n nfin=8
Nb7    VPG   VNG   RS    VSS nmos_rvt l=40n nfin=8
Nb8    VPG   VNG   RS    VSS nmos_rvt l=40n nfin=8
Nb9    VPG   VNG   RS    VSS nmos_rvt l=40n nfin=8
Nb10   VPG   VNG   RS    VSS nmos_rvt l=40n nfin=8
Rb     RS    VSS   {14k*res_scale}

* start-up and park
* SU stays high while VNG is low and pulls VPG down until the core conducts.
Ns1    SU    VNG   SP    VDD pmos_rvt l=320n nfin=1   $ weak pull-up, a fraction of a microamp once running
Ns5    SP    ENB   VDD   VDD pmos_rvt l=20n nfin=2
Ns2    SU    VNG   VSS   VSS nmos_rvt l=40n nfin=2
Ns3    SU    ENB   VSS   VSS nmos_rvt l=20n nfin=2
Ns4    VPG   SU    VSS   VSS nmos_rvt l=40n nfin=1
Np1    VPG   EN    VDD   VDD pmos_rvt l=20n nfin=2
Np2    VNG   ENB   VSS   VSS nmos_rvt l=20n nfin=2

* floor outputs
Nn1    IBN   VNG   VSS   VSS nmos_rvt l=40n nfin=1
Nn2    IBN   VNG   VSS   VSS nmos_rvt l=40n nfin=1
Nn3    IBN   VNG   VSS   VSS nmos_rvt l=40n nfin=1
Nn4    IBN   VNG   VSS   VSS nmos_rvt l=40n nfin=1
Nn5    IBN   VNG   VSS   VSS nmos_rvt l=40n nfin=1
Np3    IBP   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Np4    IBP   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Np5    IBP   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Np6    IBP   VPG   VDD   VDD pmos_rvt l=40n nfin=1
Np7    IBP   VPG   VDD   VDD pmos_rvt l=40n nfin=1

* preset and centre taps on a 140k string, 2k steps around the middle
* VCEN sits at the string's middle, just under VDD/2, the middle of the control range
* at every corner, where each band still tunes 6.6% (ss) to 12.6% (ff) above it.
* VPRE sits 4k higher, half a band step at tt. The half step runs from 0.6% at ff to
* 3% at ss against the 1.1 to 2.0% of the 4k spacing (model and dline bench block
* runs), so no single spacing is half a step at every corner.
Nv1    TOP   ENB   VDD   VDD pmos_rvt l=20n nfin=2
Rv1   TOP   S130  {10k*res_scale}
Rv2   S130  S120  {10k*res_scale}
Rv3   S120  S110  {10k*res_scale}
Rv4   S110  S100  {10k*res_scale}
Rv5   S100  S90   {10k*res_scale}
Rv6   S90   S80   {10k*res_scale}
Rv7   S80   S78   {2k*res_scale}
Rv8   S78   S76   {2k*res_scale}
Rv9   S76   VPRE  {2k*res_scale}
Rv10  VPRE  S72   {2k*res_scale}
Rv11  S72   VCEN  {2k*res_scale}
Rv12  VCEN  S68   {2k*res_scale}
Rv13  S68   S66   {2k*res_scale}
Rv14  S66   S64   {2k*res_scale}
Rv15  S64   S62   {2k*res_scale}
Rv16  S62   S60   {2k*res_scale}
Rv17  S60   S50   {10k*res_scale}
Rv18  S50   S40   {10k*res_scale}
Rv19  S40   S30   {10k*res_scale}
Rv20  S30   S20   {10k*res_scale}
Rv21  S20   S10   {10k*res_scale}
Rv22  S10   VSS   {10k*res_scale}

* wire loads
Cw1  ENB  VSS {wire_cap}
Cw2  VNG  VSS {wire_cap}
Cw3  VPG  VSS {wire_cap}
Cw4  RS   VSS {wire_cap}
Cw5  SU   VSS {wire_cap}
Cw22 SP   VSS {wire_cap}
Cw6  IBN  VSS {wire_cap}
Cw7  IBP  VSS {wire_cap}
Cw8  TOP  VSS {wire_cap}
Cw9  S130 VSS {wire_cap}
Cw10 S120 VSS {wire_cap}
Cw11 S110 VSS {wire_cap}
Cw12 S100 VSS {wire_cap}
Cw13 S90  VSS {wire_cap}
Cw14 S80  VSS {wire_cap}
Cw15 S78  VSS {wire_cap}
Cw16 S76  VSS {wire_cap}
Cw17 VPRE VSS {wire_cap}
Cw18 S72  VSS {wire_cap}
Cw19 VCEN VSS {wire_cap}
Cw20 S68  VSS {wire_cap}
Cw21 S66  VSS {wire_cap}
Cw23 S64  VSS {wire_cap}
Cw24 S62  VSS {wire_cap}
Cw25 S60  VSS {wire_cap}
Cw26 S50  VSS {wire_cap}
Cw27 S40  VSS {wire_cap}
Cw28 S30  VSS {wire_cap}
Cw29 S20  VSS {wire_cap}
Cw30 S10  VSS {wire_cap}
.ends
