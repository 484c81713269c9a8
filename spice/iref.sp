* Self-biased current reference
.subckt iref EN IBN IBP VPRE VDD VSS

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

* preset voltage, tap 8 of a 14-segment string
* Move the tap to retune VPRE in steps of VDD/14 (50 mV).
Nv1    TOP   ENB   VDD   VDD pmos_rvt l=20n nfin=2
Rv1    TOP   T13   {10k*res_scale}
Rv2    T13   T12   {10k*res_scale}
Rv3    T12   T11   {10k*res_scale}
Rv4    T11   T10   {10k*res_scale}
Rv5    T10   T9    {10k*res_scale}
Rv6    T9    VPRE  {10k*res_scale}
Rv7    VPRE  T7    {10k*res_scale}
Rv8    T7    T6    {10k*res_scale}
Rv9    T6    T5    {10k*res_scale}
Rv10   T5    T4    {10k*res_scale}
Rv11   T4    T3    {10k*res_scale}
Rv12   T3    T2    {10k*res_scale}
Rv13   T2    T1    {10k*res_scale}
Rv14   T1    VSS   {10k*res_scale}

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
Cw9  T13  VSS {wire_cap}
Cw10 T12  VSS {wire_cap}
Cw11 T11  VSS {wire_cap}
Cw12 T10  VSS {wire_cap}
Cw13 T9   VSS {wire_cap}
Cw14 VPRE VSS {wire_cap}
Cw15 T7   VSS {wire_cap}
Cw16 T6   VSS {wire_cap}
Cw17 T5   VSS {wire_cap}
Cw18 T4   VSS {wire_cap}
Cw19 T3   VSS {wire_cap}
Cw20 T2   VSS {wire_cap}
Cw21 T1   VSS {wire_cap}
.ends
