Pump currents, matching, ranges and charge per PFD pulse
.include "../spice/pump.sp"
.include "../spice/iref.sp"
.include "../spice/pfd.sp"
.include "../spice/lpf.sp"

.param errps=50

* supplies, one a block
Vdd   VDD  0 {vdd}
Vddi  VDDI 0 {vdd}
Vddp  VDDP 0 {vdd}

* static pump: iref, pump, VCTRL forced
XI1  VDD IBN1 IBP1 VPRE1 VCEN1 VDDI 0 iref
Irep1 IREP1 0 20u
XP1  UP1 UPB1 DN1 DNB1 VC1 IREP1 IBN1 IBP1 T5 T4 T3 T2 T1 T0 C1 C0 VDD VDDP 0 pump
Vc   VC1  0 0.35
Vup  UP1  0 {vdd}
Vupb UPB1 0 0
Vdn  DN1  0 0
Vdnb DNB1 0 {vdd}

* codes, TRIM 32 and ICP 01
Vt5  T5 0 {vdd}
Vt4  T4 0 0
Vt3  T3 0 0
Vt2  T2 0 0
Vt1  T1 0 0
Vt0  T0 0 0
Vc1  C1 0 0
Vc0  C0 0 {vdd}

* pulsed pump: PFD edges 50 ps apart into the loop capacitor
XI2  VDD IBN2 IBP2 VPRE2 VCEN2 VDD 0 iref
Irep2 IREP2 0 20u
XF2  REFG FBG RSTB UP2 UPB2 DN2 DNB2 LEAD2 WIN2 VDD 0 pfd
XP2  UP2 UPB2 DN2 DNB2 VP2 IREP2 IBN2 IBP2 VDD 0 0 0 0 0 0 VDD VDD VDD 0 pump
Vam  VP2 VF2 0
XL2  VF2 VPRE2 VCEN2 PRESET 0 VDD 0 lpf

* clock drivers, 200 ohm sources and two kit inverters each
Vr   R0 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)
Vf   F0 0 pulse(0 {vdd} {1n+errps*1p} 10p 10p 1.99n 4n)
Rr   R0 R1 200
Rf   F0 F1 200
Nr1  R2 R1 VDD VDD pmos_rvt l=20n nfin=2
Nr2  R2 R1 0   0   nmos_rvt l=20n nfin=2
Nr3  REFG R2 VDD VDD pmos_rvt l=20n nfin=2
Nr4  REFG R2 0   0   nmos_rvt l=20n nfin=2
Nf1  F2 F1 VDD VDD pmos_rvt l=20n nfin=2
Nf2  F2 F1 0   0   nmos_rvt l=20n nfin=2
Nf3  FBG F2 VDD VDD pmos_rvt l=20n nfin=2
Nf4  FBG F2 0   0   nmos_rvt l=20n nfin=2

* reset released at 0.3 ns, preset released at 0.6 ns
Vrs  S0 0 pulse({vdd} 0 0.3n 10p 10p 100n 200n)
Vpr  P0 0 pulse(0 {vdd} 0.6n 10p 10p 100n 200n)
Rs   S0 S1 200
Rp   P0 P1 200
Ns1  RSTB S1 VDD VDD pmos_rvt l=20n nfin=2
Ns2  RSTB S1 0   0   nmos_rvt l=20n nfin=2
Np1  PRESET P1 VDD VDD pmos_rvt l=20n nfin=2
Np2  PRESET P1 0   0   nmos_rvt l=20n nfin=2

* A 10 Gohm shunt on every node lets the operating point converge at -40 C,
* where the floating stack nodes of the logic otherwise stop it; it leaks
* under 0.1 nA from any node.
.option rshunt=1e10

.options chgtol=1e-17

.control
set num_threads=1

* supply currents and VPRE, pump idle
op
let vdd_v = v(vdd)
let vmid_v = v(vdd)/2
let vhi_v = v(vdd) - 0.15
set vdd_s = "$&vdd_v"
set vmid_s = "$&vmid_v"
set vhi_s = "$&vhi_v"
let iref_supply_ua = -i(Vddi)*1e6
let vpre_v = v(vpre1)
echo "iref_supply_ua = $&iref_supply_ua"
echo "vpre_v = $&vpre_v"
alter Vup 0
alter Vupb $vdd_s
op
let pump_idle_ua = -i(Vddp)*1e6
echo "pump_idle_ua = $&pump_idle_ua"

* UP, then DN, over the control range
alter Vup $vdd_s
alter Vupb 0
dc Vc 0.15 $vhi_s 0.01
set upplot = $curplot
let iup = i(Vc)*1e6
alter Vup 0
alter Vupb $vdd_s
alter Vdn $vdd_s
alter Vdnb 0
dc Vc 0.15 $vhi_s 0.01
let idn = -i(Vc)*1e6
let iupr = {$upplot}.iup
let mm = abs(iupr - idn)/((iupr + idn)/2)*100
let mismatch_pct = vecmax(mm)
echo "mismatch_pct = $&mismatch_pct"

* middle of the range, DN still on
alter Vc $vmid_s
op
let icp_dn_ua = -i(Vc)*1e6
set idn_s = "$&icp_dn_ua"
alter Vdn 0
alter Vdnb $vdd_s
alter Vup $vdd_s
alter Vupb 0
op
let icp_up_ua = i(Vc)*1e6
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $idn_s"

* range codes, UP side
alter Vc1 $vdd_s
alter Vc0 $vdd_s
op
let i11 = i(Vc)
set i11_s = "$&i11"
alter Vc1 0
alter Vc0 0
op
let icp_range_ratio = $i11_s/i(Vc)
echo "icp_range_ratio = $&icp_range_ratio"
alter Vc0 $vdd_s

* trim ends, DN side
alter Vup 0
alter Vupb $vdd_s
alter Vdn $vdd_s
alter Vdnb 0
alter Vt5 0
op
let trim_low_pct = (-i(Vc)*1e6/$idn_s - 1)*100
echo "trim_low_pct = $&trim_low_pct"
alter Vt5 $vdd_s
alter Vt4 $vdd_s
alter Vt3 $vdd_s
alter Vt2 $vdd_s
alter Vt1 $vdd_s
alter Vt0 $vdd_s
op
let trim_high_pct = (-i(Vc)*1e6/$idn_s - 1)*100
echo "trim_high_pct = $&trim_high_pct"

* charge of a 50 ps error each way, integrated into the loop capacitor
foreach e 50 -50
  alterparam errps = $e
  reset
  tran 1p 3n 0 2p
  meas tran t_q integ i(Vam) from=0.95n to=3n
  meas tran t_upw trig v(up2) val=$vmid_s rise=1 targ v(up2) val=$vmid_s fall=1
  meas tran t_dnw trig v(dn2) val=$vmid_s rise=1 targ v(dn2) val=$vmid_s fall=1
  if $e > 0
    let q_up_fc = t_q*1e15
    let up_pulse_ps = t_upw*1e12
    let reset_pulse_ps = t_dnw*1e12
    echo "q_up_fc = $&q_up_fc"
    echo "up_pulse_ps = $&up_pulse_ps"
    echo "reset_pulse_ps = $&reset_pulse_ps"
  else
    let q_dn_fc = -t_q*1e15
    let dn_pulse_ps = t_dnw*1e12
    echo "q_dn_fc = $&q_dn_fc"
    echo "dn_pulse_ps = $&dn_pulse_ps"
  end
end
.endc
.end
