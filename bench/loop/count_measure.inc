* Ring edges per DIVCK period: rising edges of CKOUT from each DIVCK rising edge to
* the next, over every whole DIVCK period between t_first and t_end less 0.5 ns. It
* needs the vectors half, tref, t_first and t_end and the nodes divck and ckout.
* Every search stays inside the run, so a running ring gives no failed measure, and
* a ring that stops counts short.
.control
let counted = 0
let count_min = 1e9
let count_max = -1
let t_stop = t_end - 0.5n
let t_next = -1
meas tran t_next when v(divck)=$&half rise=1 td=$&t_first
let t_from = t_next
while t_from > 0
  if t_from + 1.5*tref > t_end
    break
  end
  let t_after = t_from + 1p
  let t_next = -1
  meas tran t_next when v(divck)=$&half rise=1 td=$&t_after
  if t_next < 0
    break
  end
  if t_next > t_stop
    break
  end

  * CKOUT edges from t_from up to t_next
  let edges = 0
  let t_edge = t_from
  while t_edge < t_next
    let t_after = t_edge + 1p
    let t_edge = -1
    meas tran t_edge when v(ckout)=$&half rise=1 td=$&t_after
    if t_edge < 0
      break
    end
    if t_edge < t_next
      let edges = edges + 1
    else
      break
    end
  end
  let counted = counted + 1
  if edges < count_min
    let count_min = edges
  end
  if edges > count_max
    let count_max = edges
  end
  let t_from = t_next
end

if counted > 0
  echo "ring_count_min = $&count_min"
  echo "ring_count_max = $&count_max"
else
  echo "count measurement failed: no whole DIVCK period between $&t_first and $&t_stop"
end
.endc
