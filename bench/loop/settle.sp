Jurtick settling run at N = 16: behavioural delay line and divider fitted at the corner, logic through d_cosim from SETTLE's start
.include "mdll_settle.sp"

.include "preset.inc"

* The logic's pre-roll runs BIAS with the band and trim written over its register
* port, and it takes over in SETTLE's first cycle on the first REF falling edge
* (3.2 ns), with VCTRL held at VPRE until then. SETTLE moves VCTRL to VCEN, releases
* the ring on the REF edge at 9.2 ns and turns the pump on a cycle before the first
* compare at 13.2 ns. The start's phase error is then the band's own offset from
* VCEN, as after a search. SETTLE's pull-in restarts the ring with injection off
* until the first compare after a restart is inside WIN, and once more with injection
* on, so only the REF edges that the PFD sees are compared. The run goes on until the
* loop has settled and the logic has passed from SETTLE to LOCK.
.param tref=4n
.param t_ramp=0.5n t_roll=0.55n roll_pulses=120 t_por=0.65n t_ref=1.2n t_pclk={t_ref + tref/8}
.param start_mode=1 ratio_code=1 vctrl_ic={vctrl_lock}
Vrefs REFS 0 pulse(0 {vdd} {t_ref} 20p 20p {tref/2-20p} {tref})
.include "../cosim/logic.inc"
.include "../cosim/drive.inc"

* device under test and its loads
Xdut REF RSTB PRESET CENTRE PUMP_EN IREF_EN INJ START CLR B5 B4 B3 B2 B1 B0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 RATIO1 RATIO0
+ CKOUT DIVCK LEAD WIN VCTRL VDD 0 mdll_settle
Cload CKOUT 0 30f
.ic v(vctrl)={vctrl_ic}

* The whole-loop decks' chgtol of 1e-16 stopped the run at ff with "Timestep too
* small" at 15.3 ns (7.3 ns with a 5 ps cap), so this deck, with its cheaper ring,
* takes the block benches' 1e-17. It follows drive.inc, whose value it replaces.
.options chgtol=1e-17

.control
set num_threads=1
* xtrtol keeps trtol at 7 with the XSPICE devices in the circuit
set xtrtol=7
save v(vdd) i(vdd) v(vctrl) v(xdut.refg) v(xdut.fbg) v(rstb) v(state2) v(state1) v(state0) v(locked) v(lol) v(lor) v(handed)

* every compare from the first, and the last eight judged
set compares_only
let tref = 4n
let t_first = 9.2n + tref/2
let ncycles = 26
let t_end = t_first + (ncycles - 0.5)*tref + 0.6n
* Steps of 20 and 40 ps stopped the run at 5.4 ns with "Timestep too small". The
* behavioural delay line's d_cosim delay must be at least twice this cap.
tran 3p $&t_end 0 10p
let full = v(vdd)[length(v(vdd))-1]
let half = full/2
.endc

.include "lock_measure.inc"
.include "../cosim/state_measure.inc"
.end
