Jurtick start from a 0 V supply ramp with the ring in common mode
.include "../spice/mdll.sp"

.include "preset.inc"
.param tref=4n

* supply ramp from 0 V; every node starts at 0 V, so the ring starts in common mode
Vdd VDD 0 pwl(0 0 2n {vdd})
Vddb VDDB 0 pwl(0 0 2n {vdd})

* reference through a two-inverter kit driver
Vrefs REFS 0 pulse(0 {vdd} 3n 20p 20p {tref/2-20p} {tref})
Rrefs REFS REFSR 2k
Xrd1 REFSR REFB VDDB 0 tap
Xrd2 REFB REF VDDB 0 tap

* start pulse held until 4 ns
Vstarts STARTS 0 pwl(0 0 2n {vdd} 4n {vdd} 4.02n 0)
Rstarts STARTS STARTSR 2k
Xtd1 STARTSR STARTB VDDB 0 tap
Xtd2 STARTB START VDDB 0 tap

* BIAS state: reference on, pump off, VCTRL held at VPRE, no injection
Vpreset PRESET 0 pwl(0 0 2n {vdd})
Vpen PUMP_EN 0 0
Viren IREF_EN 0 pwl(0 0 2n {vdd})
Vinj INJ 0 0
Vrstb RSTB 0 0
Vb5 B5 0 pwl(0 0 2n {band5*vdd})
Vb4 B4 0 pwl(0 0 2n {band4*vdd})
Vb3 B3 0 pwl(0 0 2n {band3*vdd})
Vb2 B2 0 pwl(0 0 2n {band2*vdd})
Vb1 B1 0 pwl(0 0 2n {band1*vdd})
Vb0 B0 0 pwl(0 0 2n {band0*vdd})
Vt5 TRIM5 0 pwl(0 0 2n {vdd})
Vt4 TRIM4 0 0
Vt3 TRIM3 0 0
Vt2 TRIM2 0 0
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Vicp1 ICP1 0 0
Vicp0 ICP0 0 pwl(0 0 2n {vdd})
Vr1 RATIO1 0 0
Vr0 RATIO0 0 pwl(0 0 2n {vdd})

* device under test and its loads
Xdut REF RSTB PRESET PUMP_EN IREF_EN INJ START B5 B4 B3 B2 B1 B0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 RATIO1 RATIO0
+ CKOUT DIVCK LEAD WIN VCTRL VDD 0 mdll
Cload CKOUT 0 30f
Xdivl DIVCK DIVCKL VDDB 0 tap
Xleadl LEAD LEADL VDDB 0 tap
Xwinl WIN WINL VDDB 0 tap

* rshunt lets the operating point converge at -40 C
* chgtol 1e-16 in the whole loop, at half the CPU of 1e-17; the loop absorbs its small frequency error
.options rshunt=1e10 chgtol=1e-16

.control
set num_threads=1
tran 3p 30n 0 3p
let full = v(vdd)[length(v(vdd))-1]
let half = full/2
meas tran t_start when v(start)=$&half fall=1
meas tran t_div3 when v(divck)=$&half rise=3 td=$&t_start
meas tran t_ck1 when v(ckout)=$&half rise=10 td=$&t_div3
meas tran t_ck2 when v(ckout)=$&half rise=30 td=$&t_div3
meas tran v_pre find v(xdut.vpre) at=$&t_div3
let start_ns = (t_div3 - t_start)*1e9
let ring_ghz = 20/(t_ck2 - t_ck1)/1e9
let vpre = v_pre*1e3
echo "divck_start_ns = $&start_ns"
echo "start_ring_ghz = $&ring_ghz"
echo "vpre_mv = $&vpre"
.endc
.end
