* TC high time of one run in clock periods: reads the vectors tk, tstart and ratio and the shell variable t_stop
let half = v(vdd)[0]/2
let t_end = time[length(time) - 1]
let ra = -1
let fa = -1
meas tran ra when v(tc)=$&half rise=1 td=$&tstart
meas tran fa when v(tc)=$&half fall=1 td=$&ra

unset tc_width_$&ratio
if t_end < $t_stop - 1p
  echo "divider measurement failed: the run at ratio $&ratio ended at $&t_end, before $t_stop"
else
  if (ra < 0) | (fa < ra)
    echo "divider measurement failed: no TC pulse after $&tstart at ratio $&ratio"
  else
    let w = (fa - ra)/tk
    set tc_width_$&ratio = "$&w"
  end
end
