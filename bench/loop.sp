Jurtick closed loop at N = 16: lock from a slow start and power
.include "../spice/mdll.sp"

.include "preset.inc"

* The supply ramps from 0 V with VCTRL held at vctrl0, so the ring starts slow. The
* ring is released on the first REF edge, so the first compared edge comes late by
* sixteen periods' worth of frequency error.
* REF starts 4.7 ns after the ramp, which gives the pump's bias time to settle as it
* has in the search. PUMP_EN rises just after the first REF edge, a cycle before the
* first compare, as the logic raises it after the search.
.param tref=4n
.param t_ramp=0.5n t_release=4.8n t_ref=5.2n t_enable=6.2n t_pump=5.4n
.param ref_pulses=1e6 stop_level=0 preset_on=0 centre_on=0 pump_on=1 vctrl_ic={vctrl0}
.include "loop_drive.inc"

.control
set num_threads=1
save v(vdd) i(vdd) v(vctrl) v(xdut.refg) v(xdut.fbg)

* REFG edges from the one after the release edge are compared, twelve to settle and eight
* to judge: from a slow start the error falls by 0.6 to 0.8 a cycle from the second
* compare and is inside 2 ps by cycle 7 to 9 (loop bench runs at tt, ss and ff). The
* first compare reads 8 to 15 ps less than a whole cycle's frequency error at its VCTRL,
* so the second is larger, because the mux releases the ring about 11 ps sooner after
* its REF edge than an injected edge passes (190 against 201 ps at tt).
* The run ends 0.6 ns after the last REF edge, once the ring's edge has passed.
let tref = 4n
let t_first = 5.2n + tref/2
let ncycles = 20
let t_end = t_first + (ncycles - 0.5)*tref + 0.6n
tran 3p $&t_end 0 3p
let full = v(vdd)[length(v(vdd))-1]
let half = full/2
.endc

.include "lock_measure.inc"
.end
