* Delay-line bias from the control voltage
.subckt dbias VCTRL VBN VBP IREP VDD VSS

* control voltage to current
Nvi1 VBP VCTRL SD VSS nmos_slvt l=40n nfin=1   $ low threshold keeps the bottom of the range out of subthreshold
Nvi2 VBP VCTRL SD VSS nmos_slvt l=40n nfin=1
Nvi3 VBP VCTRL SD VSS nmos_slvt l=40n nfin=1
Nvi4 VBP VCTRL SD VSS nmos_slvt l=40n nfin=1
Nvi5 VBP VCTRL SD VSS nmos_slvt l=40n nfin=1
Rs SD VSS {7k*res_scale}    $ degeneration for a near-linear current
Rf VBP VSS {60k*res_scale}   $ floor current of about 6 uA at the bottom of the range

* PMOS bias
Ndp1 VBP VBP VDD VDD pmos_rvt l=40n nfin=2
Ndp2 VBP VBP VDD VDD pmos_rvt l=40n nfin=2
Ndp3 VBP VBP VDD VDD pmos_rvt l=40n nfin=2
Ndp4 VBP VBP VDD VDD pmos_rvt l=40n nfin=2
Ndp5 VBP VBP VDD VDD pmos_rvt l=40n nfin=2

* NMOS bias
Nmp1 VBN VBP VDD VDD pmos_rvt l=40n nfin=2
Nmp2 VBN VBP VDD VDD pmos_rvt l=40n nfin=2
Nmp3 VBN VBP VDD VDD pmos_rvt l=40n nfin=2
Nmp4 VBN VBP VDD VDD pmos_rvt l=40n nfin=2
Nmp5 VBN VBP VDD VDD pmos_rvt l=40n nfin=2
Ndn1 VBN VBN VSS VSS nmos_rvt l=40n nfin=2
Ndn2 VBN VBN VSS VSS nmos_rvt l=40n nfin=2
Ndn3 VBN VBN VSS VSS nmos_rvt l=40n nfin=2
Ndn4 VBN VBN VSS VSS nmos_rvt l=40n nfin=2
Ndn5 VBN VBN VSS VSS nmos_rvt l=40n nfin=2

* replica of the starving current for the pump
Nr1 IREP VBN VSS VSS nmos_rvt l=40n nfin=2
Nr2 IREP VBN VSS VSS nmos_rvt l=40n nfin=2
Nr3 IREP VBN VSS VSS nmos_rvt l=40n nfin=2
Nr4 IREP VBN VSS VSS nmos_rvt l=40n nfin=2
Nr5 IREP VBN VSS VSS nmos_rvt l=40n nfin=2

* wire loads
Cw1 SD VSS {wire_cap}
Cw2 VBP VSS {wire_cap}
Cw3 VBN VSS {wire_cap}
Cw4 IREP VSS {wire_cap}
.ends
