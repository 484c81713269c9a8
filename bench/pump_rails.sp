Pump at the rails: 200 ps UP-only and DN-only pulses at the bottom, middle and top of VCTRL
.include "../spice/pump.sp"
.include "../spice/iref.sp"

* This run was the pump deck's longest, and there each step also solved the
* static and pulsed pumps and the PFD, idle all the while, so it has a deck of
* its own.

* supply
Vdd   VDD  0 {vdd}

* pump into VCTRL held at 0.05 V, mid-range and VDD - 0.05 V in turn, each level 14 ns long
XI3  VDD IBN3 IBP3 VPRE3 VCEN3 VDD 0 iref
Irep3 IREP3 0 20u
XP3  UP3 UPB3 DN3 DNB3 VR3 IREP3 IBN3 IBP3 VDD 0 0 0 0 0 0 VDD VDD VDD 0 pump
Vr3  VR3 0 pwl(0 0.05 13.2n 0.05 14n {vdd/2} 27.2n {vdd/2} 28n {vdd-0.05})

* UP and DN drivers, each complement from its own 200 ohm source and two kit inverters
Vu   U0 0 pulse(0 {vdd} 6n 10p 10p 190p 14n)
Vub  UB0 0 pulse({vdd} 0 6n 10p 10p 190p 14n)
Vd   D0 0 pulse(0 {vdd} 10n 10p 10p 190p 14n)
Vdb  DB0 0 pulse({vdd} 0 10n 10p 10p 190p 14n)
Ru   U0 U1 200
Rub  UB0 UB1 200
Rd   D0 D1 200
Rdb  DB0 DB1 200
Nu1  U2 U1 VDD VDD pmos_rvt l=20n nfin=2
Nu2  U2 U1 0   0   nmos_rvt l=20n nfin=2
Nu3  UP3 U2 VDD VDD pmos_rvt l=20n nfin=4
Nu4  UP3 U2 0   0   nmos_rvt l=20n nfin=4
Nub1 UB2 UB1 VDD VDD pmos_rvt l=20n nfin=2
Nub2 UB2 UB1 0   0   nmos_rvt l=20n nfin=2
Nub3 UPB3 UB2 VDD VDD pmos_rvt l=20n nfin=4
Nub4 UPB3 UB2 0   0   nmos_rvt l=20n nfin=4
Nd1  D2 D1 VDD VDD pmos_rvt l=20n nfin=2
Nd2  D2 D1 0   0   nmos_rvt l=20n nfin=2
Nd3  DN3 D2 VDD VDD pmos_rvt l=20n nfin=4
Nd4  DN3 D2 0   0   nmos_rvt l=20n nfin=4
Ndb1 DB2 DB1 VDD VDD pmos_rvt l=20n nfin=2
Ndb2 DB2 DB1 0   0   nmos_rvt l=20n nfin=2
Ndb3 DNB3 DB2 VDD VDD pmos_rvt l=20n nfin=4
Ndb4 DNB3 DB2 0   0   nmos_rvt l=20n nfin=4

* bench wire loads
Cw1  U1 0 {wire_cap}
Cw2  UB1 0 {wire_cap}
Cw3  D1 0 {wire_cap}
Cw4  DB1 0 {wire_cap}

* A 10 Gohm shunt on every node lets the operating point converge at -40 C;
* it leaks under 0.1 nA from any node.
.option rshunt=1e10

.options chgtol=1e-17

.control
set num_threads=1
op
let vdd_v = v(vdd)
let vmid_v = v(vdd)/2
set vdd_s = "$&vdd_v"
set vmid = "$&vmid_v"

tran 1p 42n 0 10p
.include "measure/pump_rails.inc"
.endc
.end
