Jurtick closed loop at N = 16: lock from a preset phase error, SEL margins and power
.include "../spice/mdll.sp"

.include "preset.inc"
.param tref=4n

* supplies: the loop alone on VDD, bench drivers on VDDB
* Both ramp up over 0.5 ns, because the whole loop's operating point does not converge.
Vdd VDD 0 pwl(0 0 0.5n {vdd})
Vddb VDDB 0 pwl(0 0 0.5n {vdd})

* reference through a two-inverter kit driver
Vrefs REFS 0 pulse(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
Rrefs REFS REFSR 2k
Xrd1 REFSR REFB VDDB 0 tap
Xrd2 REFB REF VDDB 0 tap

* PFD reset and injection released just ahead of the first compared edge
Vrsts RSTS 0 pulse(0 {vdd} 0.5n 20p 20p 1 2)
Rrsts RSTS RSTSR 2k
Xsd1 RSTSR RSTSB VDDB 0 tap
Xsd2 RSTSB RSTB VDDB 0 tap
Xid1 RSTSR INJB VDDB 0 tap
Xid2 INJB INJ VDDB 0 tap

* start pulse: ring held differential until 1 ns
Vstarts STARTS 0 pulse({vdd} 0 1n 20p 20p 1 2)
Rstarts STARTS STARTSR 2k
Xtd1 STARTSR STARTB VDDB 0 tap
Xtd2 STARTB START VDDB 0 tap

* static controls
Vpreset PRESET 0 0
Vpen PUMP_EN 0 {vdd}
Viren IREF_EN 0 {vdd}
Vb5 B5 0 {band5*vdd}
Vb4 B4 0 {band4*vdd}
Vb3 B3 0 {band3*vdd}
Vb2 B2 0 {band2*vdd}
Vb1 B1 0 {band1*vdd}
Vb0 B0 0 {band0*vdd}
Vt5 TRIM5 0 {vdd}
Vt4 TRIM4 0 0
Vt3 TRIM3 0 0
Vt2 TRIM2 0 0
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Vicp1 ICP1 0 0
Vicp0 ICP0 0 {vdd}
Vr1 RATIO1 0 0
Vr0 RATIO0 0 {vdd}

* device under test and its loads
Xdut REF RSTB PRESET PUMP_EN IREF_EN INJ START B5 B4 B3 B2 B1 B0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 RATIO1 RATIO0
+ CKOUT DIVCK LEAD WIN VCTRL VDD 0 mdll
Cload CKOUT 0 30f
Xdivl DIVCK DIVCKL VDDB 0 tap
Xleadl LEAD LEADL VDDB 0 tap
Xwinl WIN WINL VDDB 0 tap

.ic v(vctrl)={vctrl0}

* rshunt lets the operating point converge at -40 C
* chgtol 1e-16 in the whole loop, at half the CPU of 1e-17; the loop absorbs its small frequency error
.options rshunt=1e10 chgtol=1e-16

.control
set num_threads=1

* pass 1: free-running ring, pump parked, to find where its own edge falls
alter @vrsts[pulse] = [ 0 0 0.5n 20p 20p 1 2 ]
alter vpen dc = 0
tran 3p 12n 0 3p
let full = v(vdd)[length(v(vdd))-1]
let half = full/2
meas tran t_refg1 when v(xdut.refg)=$&half rise=1
meas tran t_fbg2 when v(xdut.fbg)=$&half rise=2
meas tran t_fbg3 when v(xdut.fbg)=$&half rise=3
let free_ghz = 16/(t_fbg3 - t_fbg2)/1e9
set free_s = $&free_ghz
let ref_delay = t_refg1 - 1n
let first_edge = t_fbg3 - ref_delay
let rst_edge = first_edge - 1n
let tref = 4n
let t_end = first_edge + 39*tref + 1.5n
set t_end_s = $&t_end

* pass 2: reference on the ring's own edge, loop closed
alter vpen dc = $&full
alter @vrefs[pulse] = [ 0 $&full $&first_edge 20p 20p 1.98n $&tref ]
alter @vrsts[pulse] = [ 0 $&full $&rst_edge 20p 20p 1 2 ]
tran 3p $&t_end 0 3p
let full = v(vdd)[length(v(vdd))-1]
let half = full/2
let tref = 4n
let t_end = $t_end_s
echo "free_ring_ghz = $free_s"

let ncycles = 40
.endc

.include "lock_measure.inc"
.end
