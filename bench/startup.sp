Jurtick start from a 0 V supply ramp in common mode, then the reference stopped low and high at the lock point
.include "../spice/mdll.sp"

.include "preset.inc"

* Start-up (lock_case 0): every node from 0 V over a 2 ns supply ramp, the BIAS state
* (pump off, VCTRL held at VPRE, no injection), START released just before a REF edge.
* Reference stop (lock_case 1): a 0.5 ns ramp with VCTRL at the lock point and the ring
* released on a REF edge, so phase and frequency start in lock. That edge is the
* last one: REF falls or stays high at 3.2 ns and holds there.
.param lock_case=0 stop_level=0
.param tref=4n
.param t_ramp={lock_case ? 0.5n : 2n}
.param t_release={lock_case ? 0.8n : 3n}
.param t_ref={lock_case ? 1.2n : 3.5n}
.param t_enable={lock_case ? 1.7n : 1}
.param t_pump={t_ramp}
.param ref_pulses={lock_case ? 1 : 1e6}
.param preset_on={1 - lock_case} pump_on={lock_case}
.param vctrl_ic={lock_case ? vctrl_lock : 0}
.include "loop_drive.inc"

.control
set num_threads=1
save v(vdd) v(start) v(divck) v(ckout) v(xdut.vpre)

* start-up, paused every nanosecond from 12 ns until the third DIVCK edge, 32 ns after START at most
let check = 12n
stop when time > $&check
tran 3p 35.5n 0 3p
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
      delete all
      let check = check + 1n
      if check < 35.5n
        stop when time > $&check
      end
      resume
    end
  end
end
delete all
let start_ns = -1
let vpre_ghz = -1
let vpre_mv = -1
if found > 0
  let t_div2 = -1
  let v_pre = -1
  meas tran t_div2 when v(divck)=$&half rise=2 td=$&t_start
  meas tran v_pre find v(xdut.vpre) at=$&t_div3
  if t_div2 < 0
    echo "start-up failed: no second DIVCK edge"
    let found = -1
  else
    let start_ns = (t_div3 - t_start)*1e9
    let vpre_ghz = 16/(t_div3 - t_div2)/1e9
    let vpre_mv = v_pre*1e3
  end
end
set found_s = $&found
set start_s = $&start_ns
set vpre_ghz_s = $&vpre_ghz
set vpre_mv_s = $&vpre_mv

* reference stuck low, then stuck high; ring frequency over every 16 periods from 4 to 30 ns after the stop
* Each tran starts a plot of its own, so shell variables carry the results. A span
* counts when its last edge comes by 30 ns, so the run ends there and the spans
* stop at the run's last edge, which no measure looks past.
alterparam lock_case=1
set ring_min = 1e3
set ring_ok = 1
foreach level 0 1
  alterparam stop_level=$level
  reset
  * steps of 2.5 ps at most: with 3 ps the stop run at ff stopped at 33.09 ns with
  * "Timestep too small" at the reference driver's node refsr
  tran 3p 33.2n 0 2.5p
  let half = v(vdd)[length(v(vdd))-1]/2
  let t_from = 3.2n + 4n
  let t_to = 3.2n + 30n
  let t_now = time[length(time)-1]
  let t_end = -1
  meas tran t_end when v(ckout)=$&half rise=last td=$&t_from
  let worst = -1
  if t_now < t_to - 1p
    echo "reference stop failed: the run ended at $&t_now"
  else
    if t_end < 0
      echo "reference stop failed: no CKOUT edge after $&t_from"
    else
      let k = 1
      while k < 1000
        let k16 = k + 16
        let t_k = -1
        let t_k16 = -1
        meas tran t_k when v(ckout)=$&half rise=$&k td=$&t_from
        meas tran t_k16 when v(ckout)=$&half rise=$&k16 td=$&t_from
        if min(t_k, t_k16) < 0
          let worst = -1
          break
        end
        let worst = max(worst, t_k16 - t_k)
        if t_k16 > t_end - 1f
          break
        end
        let k = k + 1
      end
    end
  end
  if worst > 0
    let ghz = 16/worst/1e9
    if $level = 0
      echo "stuck_low_ghz = $&ghz"
    else
      echo "stuck_high_ghz = $&ghz"
    end
    let ring_min = min($ring_min, ghz)
    set ring_min = "$&ring_min"
  else
    echo "reference stop failed: fewer than 17 CKOUT edges from 4 to 30 ns after the stop"
    set ring_ok = 0
  end
end

if $found_s > 0
  echo "divck_start_ns = $start_s"
  echo "vpre_ring_ghz = $vpre_ghz_s"
  echo "vpre_mv = $vpre_mv_s"
end
if $ring_ok > 0
  echo "ring_min_ghz = $ring_min"
end
rusage totalcputime
.endc
.end
