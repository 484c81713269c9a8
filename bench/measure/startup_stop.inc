* Ring frequency after a reference stop; reads the shell variables level, ring_min and
* ring_runs, the vector t_stop and the nodes vdd and ckout
* The worst span of 16 CKOUT periods from 4 to 30 ns after the stop gives the figure.
* A span counts when its last edge comes by 30 ns, so the spans stop at the run's
* last edge, which no measure looks past.
let sp_half = v(vdd)[length(v(vdd)) - 1]/2
let t_from = t_stop + 4n
let t_to = t_stop + 30n
let t_now = time[length(time) - 1]
let t_end = -1
let worst = -1
if t_now < t_to - 1p
  echo "startup measurement failed: the reference-stop run ended at $&t_now"
else
  meas tran t_end when v(ckout)=$&sp_half rise=last td=$&t_from
  if t_end < 0
    echo "startup measurement failed: no CKOUT edge after $&t_from"
  else
    let k = 1
    while k < 1000
      let k16 = k + 16
      let t_k = -1
      let t_k16 = -1
      meas tran t_k when v(ckout)=$&sp_half rise=$&k td=$&t_from
      meas tran t_k16 when v(ckout)=$&sp_half rise=$&k16 td=$&t_from
      if min(t_k, t_k16) < 0
        echo "startup measurement failed: fewer than 17 CKOUT edges from 4 to 30 ns after the stop"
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
  let ring_runs = $ring_runs + 1
  set ring_runs = "$&ring_runs"
end
