Jurtick closed loop at N = 16 with the control logic: ten cycles from the lock point, and power
.include "../../spice/mdll.sp"

.include "preset.inc"

* The logic is brought to LOCK by its pre-roll, with the band and trim written over
* its register port, while its controls hold the ring with START and CLR. START and
* CLR fall on the first REF falling edge, the mux releases the ring on the next REF
* rising edge, and on the following falling edge the logic takes over with the pump
* on, a cycle before the first compare, as after SETTLE.
* VCTRL starts 0.5 mV below the lock point, so the ring starts a little slow. The supply
* ramp moves VCTRL by several millivolts from its initial condition (4.3 mV down, then
* 0.8 mV back, at tt), so a bench switch of kit devices holds it at the start value
* from a bench source until 4.6 ns, before the ring is released. The lock points are
* the settled VCTRL of the loop runs of the CI run of 9d14670 (0.3375 V at tt, 0.2746 V
* at ss, 0.3796 V at ff).
.param tref=4n
.param t_ramp=0.5n t_roll=0.55n roll_pulses=120 t_por=0.65n t_ref=1.2n t_pclk={t_ref + tref/8}
.param vctrl_settled={cap_scale > 1.1 ? 0.2746 : (cap_scale < 0.9 ? 0.3796 : 0.3375)}
.param vctrl_start={vctrl_settled - 0.5e-3} t_hold=4.6n
.param start_mode=2 ratio_code=1 vctrl_ic={vctrl_start}
Vrefs REFS 0 pulse(0 {vdd} {t_ref} 20p 20p {tref/2-20p} {tref})
.include "../cosim/logic.inc"
.include "../cosim/drive.inc"

* device under test and its loads
Xdut REF RSTB PRESET CENTRE PUMP_EN IREF_EN INJ START CLR B5 B4 B3 B2 B1 B0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 RATIO1 RATIO0
+ CKOUT DIVCK LEAD WIN VCTRL VDD 0 mdll
Cload CKOUT 0 30f
.ic v(vctrl)={vctrl_ic}

* start value of VCTRL, held through the supply ramp
Vstart VSTART 0 {vctrl_start}
Vhold HOLD 0 pwl(0 0 {t_ramp} {vdd} {t_hold} {vdd} {t_hold + 20p} 0)
Vholdb HOLDB 0 pwl(0 0 {t_hold} 0 {t_hold + 20p} {vdd})
Nholdn VCTRL HOLD VSTART 0 nmos_rvt l=20n nfin=8
Nholdp VCTRL HOLDB VSTART VDDB pmos_rvt l=20n nfin=8
Cwhold VSTART 0 {wire_cap}

.control
set num_threads=1
* With XSPICE devices in the circuit ngspice lowers trtol from 7 to 1, which cost a
* third more CPU here; xtrtol keeps the step control of the decks without them.
set xtrtol=7
save v(vdd) i(vdd) v(vctrl) v(xdut.refg) v(xdut.fbg) v(divck) v(ckout) v(state2) v(state1) v(state0) v(locked) v(lol) v(lor) v(handed)

* REFG edges from the one after the release edge are compared, two to settle the
* release and eight to judge. The run ends 0.6 ns after the last REF edge, once the
* ring's edge has passed.
let tref = 4n
let t_first = 5.2n + tref/2
let ncycles = 10
let t_end = t_first + (ncycles - 0.5)*tref + 0.6n
tran 3p $&t_end 0 3p
let full = v(vdd)[length(v(vdd))-1]
let half = full/2
.endc

.include "lock_measure.inc"
.include "count_measure.inc"
.include "../cosim/state_measure.inc"
.end
