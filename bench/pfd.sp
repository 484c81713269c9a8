PFD transfer, dead zone, lead and window through pump and loop capacitor
.include "../spice/pfd.sp"
.include "../spice/pump.sp"
.include "../spice/lpf.sp"
.include "../spice/iref.sp"

.param errps=0

* supplies, the PFD on its own
Vdd   VDD  0 {vdd}
Vddf  VDDF 0 {vdd}

* PFD, pump at ICP 01 and TRIM 32, loop capacitor preset to VPRE
XF   REFG FBG RSTB UP UPB DN DNB LEAD WIN VDDF 0 pfd
XI   VDD IBN IBP VPRE VCEN VDD 0 iref
Irep IREP 0 20u
XP   UP UPB DN DNB VP IREP IBN IBP VDD 0 0 0 0 0 0 VDD VDD VDD 0 pump
Vam  VP VCTRL 0
XL   VCTRL VPRE VCEN PRESET 0 VDD 0 lpf

* logic loads on LEAD and WIN
Nl1  LEADB LEAD VDD VDD pmos_rvt l=20n nfin=2
Nl2  LEADB LEAD 0   0   nmos_rvt l=20n nfin=2
Nw1  WINB  WIN  VDD VDD pmos_rvt l=20n nfin=2
Nw2  WINB  WIN  0   0   nmos_rvt l=20n nfin=2

* clock drivers, 200 ohm sources and two kit inverters each; FBG late by errps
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

* wire loads on the bench nets
Cw1  R1     0 {wire_cap}
Cw2  R2     0 {wire_cap}
Cw3  REFG   0 {wire_cap}
Cw4  F1     0 {wire_cap}
Cw5  F2     0 {wire_cap}
Cw6  FBG    0 {wire_cap}
Cw7  S1     0 {wire_cap}
Cw8  RSTB   0 {wire_cap}
Cw9  P1     0 {wire_cap}
Cw10 PRESET 0 {wire_cap}
Cw11 LEADB  0 {wire_cap}
Cw12 WINB   0 {wire_cap}

* reset released at 0.3 ns, preset released at 0.6 ns
Vrs  S0 0 pulse({vdd} 0 0.3n 10p 10p 100n 200n)
Vpr  P0 0 pulse(0 {vdd} 0.6n 10p 10p 100n 200n)
Rs   S0 S1 200
Rp   P0 P1 200
Ns1  RSTB S1 VDD VDD pmos_rvt l=20n nfin=2
Ns2  RSTB S1 0   0   nmos_rvt l=20n nfin=2
Np1  PRESET P1 VDD VDD pmos_rvt l=20n nfin=2
Np2  PRESET P1 0   0   nmos_rvt l=20n nfin=2

* Steps of 1 ps at most: at -40 C larger steps collapse near the edges.
* A 10 Gohm shunt on every node lets the operating point converge at -40 C,
* where the floating stack nodes of the logic otherwise stop it; it leaks
* under 0.1 nA from any node.
.option rshunt=1e10

.options chgtol=1e-17

.control
set num_threads=1
op
let vmid_v = v(vdd)/2
set vmid_s = "$&vmid_v"

* One short run an error: edges at 1 ns, VCTRL read before them and 1.15 ns
* after, LEAD and WIN read 1.1 ns after. The runs at 25 ps each way go on to
* just before the next REFG edge at 5 ns to show that both outputs hold.
set labels = ( m100 m40 m25 m10 m3 z p3 p10 p25 p40 p100 )
set k = 1
foreach e -100 -40 -25 -10 -3 0 3 10 25 40 100
  set lab = $labels[$k]
  set tstop = 2.2n
  set thold = 2.1n
  if $e = 25
    set tstop = 4.95n
    set thold = 4.9n
  end
  if $e = -25
    set tstop = 4.95n
    set thold = 4.9n
  end
  alterparam errps = $e
  reset
  tran 0.5p $tstop 0 1p
  meas tran t_v0 find v(vctrl) at=0.95n
  meas tran t_v1 find v(vctrl) at=2.15n
  meas tran t_q integ i(Vam) from=0.95n to=2.15n
  meas tran t_la find v(lead) at=2.1n
  meas tran t_lb find v(lead) at=$thold
  meas tran t_wa find v(win) at=2.1n
  meas tran t_wb find v(win) at=$thold
  meas tran t_if integ i(Vddf) from=0.95n to=2.15n
  let dv = (t_v1 - t_v0)*1e3
  let q = t_q*1e15
  let lead_bit = (t_la gt $vmid_s)*(t_lb gt $vmid_s) + 2*((t_la gt $vmid_s) ne (t_lb gt $vmid_s))
  let win_bit = (t_wa gt $vmid_s)*(t_wb gt $vmid_s) + 2*((t_wa gt $vmid_s) ne (t_wb gt $vmid_s))
  let pfd_ua = -t_if/4e-9*1e6
  echo "dv_{$lab}_mv = $&dv"
  echo "q_{$lab}_fc = $&q"
  echo "lead_{$lab} = $&lead_bit"
  echo "win_{$lab} = $&win_bit"
  set dv_{$lab} = "$&dv"
  set lead_{$lab} = "$&lead_bit"
  set win_{$lab} = "$&win_bit"
  if $e = 0
    set pfd_s = "$&pfd_ua"
    set q0_s = "$&q"
  end
  if $e = 10
    set q10_s = "$&q"
  end
  if $e = -10
    set qm10_s = "$&q"
  end
  let kk = $k + 1
  set k = "$&kk"
end

* figures
let dvdt_gain_mv_per_ps = ($dv_p10 - $dv_m10)/20
let q_per_ps_fc = ($q10_s - $qm10_s)/20
echo "dvdt_gain_mv_per_ps = $&dvdt_gain_mv_per_ps"
echo "q_per_ps_fc = $&q_per_ps_fc"
echo "q_zero_fc = $q0_s"
echo "pfd_supply_ua = $pfd_s"

* dead zone: smallest tested error from which on every response has its sign
let deadzone_ps = 1000
let ok = ($dv_p100 gt 0)*($dv_m100 lt 0)
if ok gt 0
  let deadzone_ps = 100
end
let ok = ok*($dv_p40 gt 0)*($dv_m40 lt 0)
if ok gt 0
  let deadzone_ps = 40
end
let ok = ok*($dv_p25 gt 0)*($dv_m25 lt 0)
if ok gt 0
  let deadzone_ps = 25
end
let ok = ok*($dv_p10 gt 0)*($dv_m10 lt 0)
if ok gt 0
  let deadzone_ps = 10
end
let ok = ok*($dv_p3 gt 0)*($dv_m3 lt 0)
if ok gt 0
  let deadzone_ps = 3
end
echo "deadzone_ps = $&deadzone_ps"

let win_ok = ($win_m10 eq 1)*($win_p10 eq 1)*($win_m25 eq 1)*($win_p25 eq 1)*($win_m40 eq 0)*($win_p40 eq 0)*($win_m100 eq 0)*($win_p100 eq 0)
let lead_ok = ($lead_m100 eq 0)*($lead_m40 eq 0)*($lead_m25 eq 0)*($lead_m10 eq 0)*($lead_m3 eq 0)*($lead_p3 eq 1)*($lead_p10 eq 1)*($lead_p25 eq 1)*($lead_p40 eq 1)*($lead_p100 eq 1)
echo "win_ok = $&win_ok"
echo "lead_ok = $&lead_ok"
.endc
.end
