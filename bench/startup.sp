Jurtick start from a 0 V supply ramp in common mode, then the reference stopped low and high at the lock point
.include "../spice/mdll.sp"

.include "preset.inc"

* Start-up (lock_case 0): every node from 0 V over a 2 ns supply ramp, the BIAS state
* (pump off, VCTRL held at VPRE, no injection), START released just before a REF edge.
* Reference stop (lock_case 1): VCTRL at the lock point and the ring released on a REF
* edge, so phase and frequency start in lock; the reference stops 1 ns after that edge.
.param lock_case=0 stop_level=0
.param tref=4n
.param t_ramp={lock_case ? 0.5n : 2n}
.param t_release={lock_case ? 0.8n : 3n}
.param t_ref={lock_case ? 1.2n : 3.5n}
.param t_enable={lock_case ? 1.7n : 1}
.param t_stop={lock_case ? 2.2n : 1}
.param preset_on={1 - lock_case} pump_on={lock_case}
.param vctrl_ic={lock_case ? vctrl_lock : 0}
.include "loop_drive.inc"

.control
set num_threads=1

* start-up, paused every 2 ns from 15 ns until the third DIVCK edge, 32 ns after START at most
let check = 15n
stop when time > $&check
tran 3p 35.5n 0 3p
let full = v(vdd)[length(v(vdd))-1]
let half = full/2
meas tran t_start when v(start)=$&half fall=1
let found = 0
let t_div3 = -1
while found = 0
  meas tran t_div3 when v(divck)=$&half rise=3 td=$&t_start
  if t_div3 > 0
    let found = 1
  else
    if check > 35n
      echo "no third DIVCK edge within 32 ns of START falling"
      let found = -1
    else
      delete all
      let check = check + 2n
      if check < 35.5n
        stop when time > $&check
      end
      resume
    end
  end
end
delete all
meas tran t_div2 when v(divck)=$&half rise=2 td=$&t_start
meas tran v_pre find v(xdut.vpre) at=$&t_div3
let start_ns = (t_div3 - t_start)*1e9
let vpre_ghz = 16/(t_div3 - t_div2)/1e9
let vpre_mv = v_pre*1e3
set start_s = $&start_ns
set found_s = $&found
set vpre_ghz_s = $&vpre_ghz
set vpre_mv_s = $&vpre_mv

* reference stuck low, then stuck high; ring frequency over every 16 periods from 4 to 30 ns after the stop
* Shell variables carry the results, because each tran starts a plot of its own.
alterparam lock_case=1
set ring_min = 1e3
foreach level 0 1
  alterparam stop_level=$level
  reset
  tran 3p 33.7n 0 3p
  let half = v(vdd)[length(v(vdd))-1]/2
  let t_from = 2.2n + 4n
  let t_to = 2.2n + 30n
  let worst = 0
  let k = 1
  while k < 1000
    let k16 = k + 16
    meas tran t_k when v(ckout)=$&half rise=$&k td=$&t_from
    meas tran t_k16 when v(ckout)=$&half rise=$&k16 td=$&t_from
    if t_k16 > t_to
      break
    end
    let worst = max(worst, t_k16 - t_k)
    let k = k + 1
  end
  let ghz = 16/worst/1e9
  if $level = 0
    echo "stuck_low_ghz = $&ghz"
  else
    echo "stuck_high_ghz = $&ghz"
  end
  let ring_min = min($ring_min, ghz)
  set ring_min = "$&ring_min"
end

if $found_s > 0
  echo "divck_start_ns = $start_s"
end
echo "vpre_ring_ghz = $vpre_ghz_s"
echo "vpre_mv = $vpre_mv_s"
echo "ring_min_ghz = $ring_min"
rusage totalcputime
.endc
.end
