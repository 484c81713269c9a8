* Divider count of one run: reads the vectors tk, tstart and ratio and the shell variables count_name and t_stop
let half = v(vdd)[0]/2
let t_end = time[length(time) - 1]
let b2 = -1
let b3 = -1
let b4 = -1
meas tran b2 when v(dv)=$&half rise=1 td=$&tstart
meas tran b3 when v(dv)=$&half rise=2 td=$&tstart
meas tran b4 when v(dv)=$&half rise=3 td=$&tstart

* The interval farther from the ratio is the count. It is rounded only when
* within a tenth of a whole count, so a DIVCK edge off the clock's grid on
* either interval shows.
if t_end < $t_stop - 1p
  echo "divider measurement failed: the run for $count_name ended at $&t_end, before $t_stop"
else
  if (b2 < 0) | (b3 < 0) | (b4 < 0)
    echo "divider measurement failed: fewer than three DIVCK edges after $&tstart for $count_name"
  else
    let n1 = (b3 - b2)/tk
    let n2 = (b4 - b3)/tk
    let n = n1
    if abs(n2 - ratio) > abs(n1 - ratio)
      let n = n2
    end
    if abs(n - floor(n + 0.5)) <= 0.1
      let n = floor(n + 0.5)
    end
    echo "$count_name = $&n"
  end
end
