Pump: the first compare after 20 parked reference cycles against a settled one, 25 ps each way
.include "../spice/pump.sp"
.include "../spice/iref.sp"
.include "../spice/pfd.sp"

* This run is the pump bench's longest, so it has a deck of its own.
* Each error runs on its own pump, PFD and iref, one run after the other. Side
* by side in one run, each pump also took the small steps of the other's edges,
* and 16 ns of both cost 84 CPU-s at tt against 27 for one (copies of this deck).

* FBG's delay after REF, late in the first run and early in the second
.param error_ps=25

* supply
Vdd   VDD  0 {vdd}

* enabled pump into VCTRL held at mid-range, EN low for 20 cycles
XI4  VDD IBN4 IBP4 VPRE4 VCEN4 VDD 0 iref
Irep4 IREP4 0 20u
XF4  REFG4 FBG4 RSTB UP4 UPB4 DN4 DNB4 LEAD4 WIN4 VDD 0 pfd
XP4  UP4 UPB4 DN4 DNB4 VQ4 IREP4 IBN4 IBP4 VDD 0 0 0 0 0 0 VDD EN4 VDD 0 pump
Vq4  VQ4 0 {vdd/2}

* clock drivers, 200 ohm sources and two kit inverters each
Vr4  R40 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)
Vf4  F40 0 pulse(0 {vdd} {1n+error_ps*1p} 10p 10p 1.99n 4n)
Rr4  R40 R41 200
Rf4  F40 F41 200
Nr41 R42 R41 VDD VDD pmos_rvt l=20n nfin=2
Nr42 R42 R41 0   0   nmos_rvt l=20n nfin=2
Nr43 REFG4 R42 VDD VDD pmos_rvt l=20n nfin=2
Nr44 REFG4 R42 0   0   nmos_rvt l=20n nfin=2
Nf41 F42 F41 VDD VDD pmos_rvt l=20n nfin=2
Nf42 F42 F41 0   0   nmos_rvt l=20n nfin=2
Nf43 FBG4 F42 VDD VDD pmos_rvt l=20n nfin=2
Nf44 FBG4 F42 0   0   nmos_rvt l=20n nfin=2

* reset released at 0.3 ns
Vrs  S0 0 pulse({vdd} 0 0.3n 10p 10p 1 2)
Rs   S0 S1 200
Ns1  RSTB S1 VDD VDD pmos_rvt l=20n nfin=2
Ns2  RSTB S1 0   0   nmos_rvt l=20n nfin=2

* enable at 83 ns, half a period before the compare at 85 ns
Ve   E0 0 pwl(0 0 83n 0 83.01n {vdd})
Re   E0 E1 200
Ne1  E2 E1 VDD VDD pmos_rvt l=20n nfin=2
Ne2  E2 E1 0   0   nmos_rvt l=20n nfin=2
Ne3  EN4 E2 VDD VDD pmos_rvt l=20n nfin=2
Ne4  EN4 E2 0   0   nmos_rvt l=20n nfin=2

* bench wire loads
Cw1  R41 0 {wire_cap}
Cw2  F41 0 {wire_cap}
Cw3  E1 0 {wire_cap}
Cw4  S1 0 {wire_cap}

* A 10 Gohm shunt on every node lets the operating point converge at -40 C,
* where the floating stack nodes of the logic otherwise stop it; it leaks
* under 0.1 nA from any node.
.option rshunt=1e10

.options chgtol=1e-17

.control
set num_threads=1
op
let vmid_v = v(vdd)/2
set vmid = "$&vmid_v"

* The step is capped at 10 ps only: chgtol's error check sets it at each edge.
* A 25 ps cap moved the figure by 0.6 points at tt and 0.4 at ff (copies of
* this deck as it stood in 5115cfc).
tran 1p 108n 0 10p
set first_late = $curplot
alterparam error_ps = -25
reset
tran 1p 108n 0 10p
set first_early = $curplot
set first_runs = ( $first_late $first_early )
set tref = 4n
.include "measure/pump_first.inc"
.endc
