PFD transfer, dead zone, lead and window through pump and loop capacitor
.include "../spice/pfd.sp"
.include "../spice/pump.sp"
.include "../spice/lpf.sp"
.include "../spice/iref.sp"

.param errps=0 fbw=1.99n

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

* clock drivers, 200 ohm sources and two kit inverters each; FBG late by errps, high for fbw
Vr   R0 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)
Vf   F0 0 pulse(0 {vdd} {1n+errps*1p} 10p 10p {fbw} 4n)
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

* preset released at 0.2 ns, reset released at 0.3 ns
* PRESET's fall kicks VCTRL down through the loop filter's centring capacitor,
* whose plate settles with a time constant of about 0.12 ns at ss. Released at
* 0.6 ns, the kick's tail moved VCTRL by 0.5 mV inside the readings from 0.95 ns
* and showed as a 10 ps dead zone at ss that the pump's charge did not have.
Vrs  S0 0 pulse({vdd} 0 0.3n 10p 10p 100n 200n)
Vpr  P0 0 pulse(0 {vdd} 0.2n 10p 10p 100n 200n)
Rs   S0 S1 200
Rp   P0 P1 200
Ns1  RSTB S1 VDD VDD pmos_rvt l=20n nfin=2
Ns2  RSTB S1 0   0   nmos_rvt l=20n nfin=2
Np1  PRESET P1 VDD VDD pmos_rvt l=20n nfin=2
Np2  PRESET P1 0   0   nmos_rvt l=20n nfin=2

* Steps of 3 ps at most. Without chgtol, steps over 1 ps collapsed near the
* edges at -40 C. With it, the error check sets the step at every edge.
* A 10 Gohm shunt on every node lets the operating point converge at -40 C,
* where the floating stack nodes of the logic otherwise stop it; it leaks
* under 0.1 nA from any node.
.option rshunt=1e10

.options chgtol=1e-17

* vectors the measurements read, since a run without this card keeps every node
.save v(vdd) v(vctrl) v(lead) v(win) i(vam) i(vddf)

.control
set num_threads=1

* One short run an error: edges at 1 ns, VCTRL read before them and 1.15 ns
* after, LEAD and WIN read 1.1 ns after. The runs at 25 ps each way go on to
* just before the next REFG edge at 5 ns to show that both outputs hold, and
* the run at zero error goes on as far for the PFD's supply over a whole
* reference period.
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
  if $e = 0
    set tstop = 4.95n
  end
  alterparam errps = $e
  reset
  tran 0.5p $tstop 0 3p
  .include "measure/pfd_compare.inc"
  let kk = $k + 1
  set k = "$&kk"
end

.include "measure/pfd_figures.inc"

* FBG high for 80 ps, the ring's shortest pulse (ff), with REF at half duty as
* in the loop. LEAD and WIN must hold to the REF fall at 3 ns.
alterparam fbw = 80p
set labels = ( m40 m10 p10 p40 )
set k = 1
foreach e -40 -10 10 40
  set lab = $labels[$k]
  alterparam errps = $e
  reset
  tran 0.5p 3.05n 0 3p
  .include "measure/pfd_ring.inc"
  let kk = $k + 1
  set k = "$&kk"
end

.include "measure/pfd_ring_figures.inc"
.endc
.end
