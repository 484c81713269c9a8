* Free-running ring: reads the source vdd, the node xd.n4 and the shell variable t_stop
let half = @vdd[dc]/2
let t_end = time[length(time) - 1]
let t_edge3 = -1
let t_edge4 = -1
meas tran t_edge3 when v(xd.n4)=$&half rise=3 td=400p
meas tran t_edge4 when v(xd.n4)=$&half rise=4 td=400p

* period and the fourth RINGP rising edge, kept for the next runs
set muxskew_ok = 0
if t_end < $t_stop - 1p
  echo "muxskew measurement failed: the free-running run ended at $&t_end, before $t_stop"
else
  if (t_edge3 < 0) | (t_edge4 < t_edge3)
    echo "muxskew measurement failed: fewer than four RINGP rising edges in the free-running run"
  else
    let period = t_edge4 - t_edge3
    let ring_ghz = 1e-9/period
    let level = 2*half
    set half_text = "$&half"
    set vdd_text = "$&level"
    set muxskew_ok = 1
    echo "ring_ghz = $&ring_ghz"
  end
end
