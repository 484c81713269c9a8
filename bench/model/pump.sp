Pump charge against PFD error, with iref and dbias driving the pump
* The script puts the corner's header, the cells and the parameters (vstart,
* slot) ahead of these lines, and the two edge sources after them.

* supplies
Vdd VDD 0 {vdd}

* iref, dbias and pump as in the loop, ICP 01 and TRIM 32 unless the script
* ties the code pins to other rails
XI VDD IBN IBP VPRE VCEN VDD 0 iref
XB VCTRL VBN VBP IREP VDD 0 dbias
XP UP UPB DN DNB VP IREP IBN IBP VDD 0 0 0 0 0 0 VDD VDD VDD 0 pump
Vam VP VCTRL 0
XL VCTRL VPRE VCEN 0 0 VDD 0 lpf
Cwbn VBN 0 {wire_cap}
Cwbp VBP 0 {wire_cap}

* PFD and its logic loads
XF REFG FBG RSTB UP UPB DN DNB LEAD WIN VDD 0 pfd
XLL LEAD LEADL VDD 0 tap
XLW WIN WINL VDD 0 tap

* clock drivers, 2 kOhm sources and two kit inverters each
Rr R0 R1 2k
Rf F0 F1 2k
Cwr1 R1 0 {wire_cap}
Cwf1 F1 0 {wire_cap}
Xr1 R1 R2 VDD 0 tap
Xr2 R2 REFG VDD 0 tap
Xf1 F1 F2 VDD 0 tap
Xf2 F2 FBG VDD 0 tap

* PFD reset released at 0.3 ns
Vrs S0 0 pulse({vdd} 0 0.3n 10p 10p 1 2)
Rs S0 S1 2k
Cws1 S1 0 {wire_cap}
Ns1 RSTB S1 VDD VDD pmos_rvt l=20n nfin=2
Ns2 RSTB S1 0 0 nmos_rvt l=20n nfin=2
Cwrstb RSTB 0 {wire_cap}

.ic v(vctrl)={vstart}
.options rshunt=1e10 chgtol=1e-17
.save v(vctrl) v(lead) v(win) i(vam) v(up) v(dn)
