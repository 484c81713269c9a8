Jurtick closed loop at N = 16: lock from a slow start, SEL margins and power
.include "../spice/mdll.sp"

.include "preset.inc"

* The ring starts below 4 GHz (vctrl0) and is released on the first REF edge,
* so the first compared edge comes late by sixteen periods' worth of frequency error.
.param tref=4n
.param t_ramp=0.5n t_release=0.8n t_ref=1.2n t_enable=2.2n
.param t_stop=1 stop_level=0 preset_on=0 pump_on=1 vctrl_ic={vctrl0}
.include "loop_drive.inc"

.control
set num_threads=1

* REFG edges from the one after the release edge are compared
let tref = 4n
let t_first = 1.2n + tref/2
let ncycles = 20
let t_end = t_first + (ncycles - 0.5)*tref + 1.5n
tran 3p $&t_end 0 3p
let full = v(vdd)[length(v(vdd))-1]
let half = full/2
.endc

.include "lock_measure.inc"
.end
