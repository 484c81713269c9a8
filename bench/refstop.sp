Jurtick ring with the reference stopped in lock, stuck low and stuck high
.include "../spice/mdll.sp"

.include "preset.inc"
.param tref=4n

* supplies: the loop alone on VDD, bench drivers on VDDB
* Both ramp up over 0.5 ns, because the whole loop's operating point does not converge.
Vdd VDD 0 pwl(0 0 0.5n {vdd})
Vddb VDDB 0 pwl(0 0 0.5n {vdd})

* reference through a two-inverter kit driver, with a bench gate that stops it
Vrefp REFP 0 pulse(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
Vrefen REFEN 0 pwl(0 1 1 1)
Vrefhi REFHI 0 pwl(0 0 1 0)
Brefs REFS 0 V = min(V(REFP)*V(REFEN) + V(REFHI), {vdd})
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
meas tran t_fbg3 when v(xdut.fbg)=$&half rise=3
let first_edge = t_fbg3 - (t_refg1 - 1n)
let rst_edge = first_edge - 1n
let t_stop = first_edge + 10*4n + 1n
let t_stop2 = t_stop + 20p
let t_from = t_stop + 4n
let t_end = t_stop + 30n
set full_s = $&full
set t_from_s = $&t_from
set t_end_s = $&t_end
set t_stop_s = $&t_stop
set t_stop2_s = $&t_stop2

* pass 2: lock, then the reference stuck low
alter vpen dc = $&full
alter @vrefp[pulse] = [ 0 $&full $&first_edge 20p 20p 1.98n 4n ]
alter @vrsts[pulse] = [ 0 $&full $&rst_edge 20p 20p 1 2 ]
alter @vrefen[pwl] = [ 0 1 $&t_stop 1 $&t_stop2 0 ]
tran 3p $&t_end 0 3p
let half = $full_s/2
let t_from = $t_from_s
meas tran t_a when v(ckout)=$&half rise=1 td=$&t_from
meas tran t_b when v(ckout)=$&half rise=41 td=$&t_from
let f_low = 40/(t_b - t_a)/1e9
set f_low_s = $&f_low

* pass 3: lock, then the reference stuck high
alter @vrefhi[pwl] = [ 0 0 $t_stop_s 0 $t_stop2_s $full_s ]
tran 3p $t_end_s 0 3p
let half = $full_s/2
let t_from = $t_from_s
meas tran t_a when v(ckout)=$&half rise=1 td=$&t_from
meas tran t_b when v(ckout)=$&half rise=41 td=$&t_from
let f_high = 40/(t_b - t_a)/1e9
let f_low = $f_low_s
let f_min = min(f_low, f_high)

echo "stuck_low_ghz = $&f_low"
echo "stuck_high_ghz = $&f_high"
echo "ring_min_ghz = $&f_min"
.endc
.end
