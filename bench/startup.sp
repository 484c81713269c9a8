Jurtick start from a 0 V supply ramp in common mode, then the reference stopped low and high at the lock point, in lock and inside a hold
.include "../spice/mdll.sp"

.include "loop/preset.inc"

* Start-up (lock_case 0): every node from 0 V over a 2 ns supply ramp, the BIAS state
* (pump off, VCTRL held at VPRE, no injection), START released just before a REF edge.
* Reference stop (lock_case 1): a 0.5 ns ramp with VCTRL at the lock point and the ring
* released on a REF edge, so phase and frequency start in lock. That edge is the
* last one: REF falls or stays high at 3.2 ns and holds there.
* Hold (lock_case 1, hold_case 1): as the reference stop, with the pump off, but START
* and CLR held from the ramp across that REF edge and dropped at 3.3 ns, just after
* REF falls, as the logic drops them on the REF fall that ends a hold. REF stopped
* low leaves no REF edge to release the ring, and REF stopped high leaves the start
* latch closed, so either way only the mux's timer lets the ring go. With REF stopped
* high the logic would keep START and CLR high. The timer does not look at START,
* and CLR is dropped all the same so that the divider can count.
.param lock_case=0 stop_level=0 hold_case=0
.param tref=4n
.param t_ramp={lock_case ? 0.5n : 2n}
.param t_release={hold_case ? 3.3n : (lock_case ? 0.8n : 3n)}
.param t_ref={lock_case ? 1.2n : 3.5n}
.param t_enable={lock_case ? 1.7n : 1}
.param t_pump={t_ramp}
.param ref_pulses={lock_case ? 1 : 1e6}
.param preset_on={1 - lock_case} centre_on=0 pump_on={lock_case*(1 - hold_case)}
.param vctrl_ic={lock_case ? vctrl_lock : 0}
.include "loop/loop_drive.inc"

* A save command in the control block is lost at every reset and delete all,
* after which a run keeps every node of the loop, so the list is a card.
.save v(vdd) v(start) v(divck) v(ckout) v(xdut.vpre) v(ref) v(xdut.xdline.p1) v(xdut.xdline.xm.run)

.control
set num_threads=1

* start-up, paused every 0.2 ns from 12 ns until the third DIVCK edge, 32 ns after START at most
let check = 12n
stop when time > $&check
tran 3p 35.5n 0 3p
let t_last = -1
let full = v(vdd)[length(v(vdd))-1]
let half = full/2
let t_start = -1
meas tran t_start when v(start)=$&half fall=1
let found = 0
if t_start < 0
  echo "start-up failed: START never fell"
  let found = -1
end
while found = 0
  let t_div3 = -1
  meas tran t_div3 when v(divck)=$&half rise=3 td=$&t_start
  let t_now = time[length(time)-1]
  if t_div3 > 0
    let found = 1
  else
    if t_now > t_start + 32n
      echo "start-up failed: no third DIVCK edge within 32 ns of START falling"
      let found = -1
    else
      * an aborted run stays where it stopped, whatever resume is asked
      if t_now = t_last
        echo "start-up failed: the run stopped at $&t_now"
        let found = -1
      else
        let t_last = t_now
        delete all
        let check = check + 0.2n
        if check < 35.5n
          stop when time > $&check
        end
        resume
      end
    end
  end
end
delete all
let ratio = 16
.include "measure/startup_start.inc"

* reference stuck low, then stuck high; ring frequency over every 16 periods from 4 to 30 ns after the stop
* Each tran starts a plot of its own, so shell variables carry the results.
alterparam lock_case=1
set ring_min = 1e3
set ring_runs = 0
foreach level 0 1
  alterparam stop_level=$level
  reset
  * steps of 2.5 ps at most: with 3 ps the stop run at ff stopped at 33.09 ns with
  * "Timestep too small" at the reference driver's node refsr
  tran 3p 33.2n 0 2.5p
  let t_stop = 3.2n
.include "measure/startup_stop.inc"
end
.include "measure/startup_ring.inc"

* REF stopped low, then high, inside a hold. DIVCK rises and falls about 2.2 ns
* after the ring's first edge, so the stop-low run may last until that has happened
* after a release at the 6 ns limit, and the stop-high run, whose release comes
* half a period sooner, until it has happened after one at 4.4 ns. A later release
* leaves the figure unprinted, never a pass.
* Each run pauses every 0.2 ns from 5 ns and ends once DIVCK has risen and
* fallen after the ring's first edge, the last edges that the figure reads.
alterparam hold_case=1
set hold_worst = 0
set hold_runs = 0
foreach level 0 1
  alterparam stop_level=$level
  reset
  let t_hold_end = 10n - 2n*$level
  stop when time > 5n
  tran 3p $&t_hold_end 0 2.5p
  * vectors made before the tran stay in the plot before it
  let t_hold_end = 10n - 2n*$level
  let check = 5n
  let t_last = -1
  let waiting = 1
  while waiting = 1
    let hw_half = v(vdd)[length(v(vdd)) - 1]/2
    let t_now = time[length(time) - 1]
    let t_last_ref = -1
    let t_first_ring = -1
    let t_div_fall = -1
    meas tran t_last_ref when v(ref)=$&hw_half rise=last
    if t_last_ref > 0
      meas tran t_first_ring when v(xdut.xdline.p1)=$&hw_half fall=1 td=$&t_last_ref
    end
    if t_first_ring > 0
      meas tran t_div_fall when v(divck)=$&hw_half cross=2 td=$&t_first_ring
    end
    let waiting = 0
    * an aborted run stays where it stopped, and its measurement then fails on the end time
    if t_div_fall < 0
      if t_now < t_hold_end - 1p
        if t_now > t_last
          let t_last = t_now
          let waiting = 1
          delete all
          let check = check + 0.2n
          stop when time > $&check
          resume
        end
      end
    end
  end
  delete all
  let tref = 4n
.include "measure/startup_hold.inc"
end
.include "measure/startup_release.inc"
rusage totalcputime
.endc
.end
