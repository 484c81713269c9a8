Pump: the first compare after 20 parked reference cycles against a settled one, 25 ps each way
.include "../spice/pump.sp"
.include "../spice/iref.sp"
.include "../spice/pfd.sp"

* This run is the pump bench's longest (128 ns), so it has a deck of its own.
* In the pump deck, with the static, pulsed and rail pumps beside it, it took
* 30 minutes a corner, and alone it takes about 6.

* supply
Vdd   VDD  0 {vdd}

* enabled pumps: 25 ps each way into VCTRL held at mid-range, EN low for 20 cycles
XI4a VDD IBN4A IBP4A VPRE4A VCEN4A VDD 0 iref
Irep4a IREP4A 0 20u
XF4a REFG4 FBG4A RSTB UP4A UPB4A DN4A DNB4A LEAD4A WIN4A VDD 0 pfd
XP4a UP4A UPB4A DN4A DNB4A VQ4A IREP4A IBN4A IBP4A VDD 0 0 0 0 0 0 VDD EN4 VDD 0 pump
Vq4a VQ4A 0 {vdd/2}
XI4b VDD IBN4B IBP4B VPRE4B VCEN4B VDD 0 iref
Irep4b IREP4B 0 20u
XF4b REFG4 FBG4B RSTB UP4B UPB4B DN4B DNB4B LEAD4B WIN4B VDD 0 pfd
XP4b UP4B UPB4B DN4B DNB4B VQ4B IREP4B IBN4B IBP4B VDD 0 0 0 0 0 0 VDD EN4 VDD 0 pump
Vq4b VQ4B 0 {vdd/2}

* clock drivers, 200 ohm sources and two kit inverters each
Vr4  R40 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)
Vf4a F40A 0 pulse(0 {vdd} 1.025n 10p 10p 1.99n 4n)
Vf4b F40B 0 pulse(0 {vdd} 0.975n 10p 10p 1.99n 4n)
Rr4  R40 R41 200
Rf4a F40A F41A 200
Rf4b F40B F41B 200
Nr41 R42 R41 VDD VDD pmos_rvt l=20n nfin=2
Nr42 R42 R41 0   0   nmos_rvt l=20n nfin=2
Nr43 REFG4 R42 VDD VDD pmos_rvt l=20n nfin=4   $ drives both PFDs
Nr44 REFG4 R42 0   0   nmos_rvt l=20n nfin=4
Nfa1 F42A F41A VDD VDD pmos_rvt l=20n nfin=2
Nfa2 F42A F41A 0   0   nmos_rvt l=20n nfin=2
Nfa3 FBG4A F42A VDD VDD pmos_rvt l=20n nfin=2
Nfa4 FBG4A F42A 0   0   nmos_rvt l=20n nfin=2
Nfb1 F42B F41B VDD VDD pmos_rvt l=20n nfin=2
Nfb2 F42B F41B 0   0   nmos_rvt l=20n nfin=2
Nfb3 FBG4B F42B VDD VDD pmos_rvt l=20n nfin=2
Nfb4 FBG4B F42B 0   0   nmos_rvt l=20n nfin=2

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
Cw2  F41A 0 {wire_cap}
Cw3  F41B 0 {wire_cap}
Cw4  E1 0 {wire_cap}
Cw5  S1 0 {wire_cap}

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
* A 25 ps cap saved little here and moved the first compare by 2% (97.99
* against 100.46 percent at tt, runs outside the benches).
tran 1p 128n 0 10p
set first_pumps = ( a b )
set tref = 4n
.include "measure/pump_first.inc"
.endc
.end
