* First compare after an enable, in percent of a settled one, the worse of the pumps
* Reads $first_pumps (suffixes, one pump a fixed error), $tref, $vmid and the nodes
* en4, refg4, fbg4<suffix> and i(vq4<suffix>) of the current plot.
* EN is low from the start for at least 20 reference cycles. The first REFG edge
* after EN rises is the first compare and the eleventh is the settled one.
* A compare's charge is taken from a quarter period before its REFG edge to half a
* period after it. A failed measure keeps its old value, so each one is preset and
* checked, and nothing is printed once a pump misses an edge or the run stops early.
set first_ok = 1
set first_worst = 0
set first_worst_off = -1
set first_late = 0
set first_early = 0
if $?first_pumps = 0
  echo "pump measurement failed: no pumps named for the first compare"
  set first_ok = 0
  set first_pumps = ( )
end

* EN and the compares, shared by the pumps
if $first_ok = 1
  let t_en = -1
  let en_start = v(en4)[0]
  meas tran t_en when v(en4)=$vmid rise=1
  if t_en < 0
    echo "pump measurement failed: EN never rises"
    set first_ok = 0
  end
  if en_start > $vmid
    echo "pump measurement failed: EN is high at the start"
    set first_ok = 0
  end
end
if $first_ok = 1
  let parked = t_en/$tref
  if parked < 20
    echo "pump measurement failed: EN was low for only $&parked cycles"
    set first_ok = 0
  end
end
if $first_ok = 1
  let t_first = -1
  let t_settled = -1
  meas tran t_first when v(refg4)=$vmid rise=1 td=$&t_en
  meas tran t_settled when v(refg4)=$vmid rise=11 td=$&t_en
  if t_first < 0
    echo "pump measurement failed: no REFG edge after EN rises"
    set first_ok = 0
  end
  if t_settled < 0
    echo "pump measurement failed: no eleventh REFG edge after EN rises"
    set first_ok = 0
  end
end
if $first_ok = 1
  let t_last = time[length(time) - 1]
  let t_needed = t_settled + $tref/2
  if t_last < t_needed - 1p
    echo "pump measurement failed: the run ended at $&t_last, before $&t_needed"
    set first_ok = 0
  end
end

* each pump's error and charge at the two compares
foreach pump $first_pumps
  if $first_ok = 1
    let from_first = t_first - $tref/2
    let from_settled = t_settled - $tref/2
    let f_first = -1
    let f_settled = -1
    meas tran f_first when v(fbg4$pump)=$vmid rise=1 td=$&from_first
    meas tran f_settled when v(fbg4$pump)=$vmid rise=1 td=$&from_settled
    if f_first < 0
      echo "pump measurement failed: no FBG edge at the first compare of pump $pump"
      set first_ok = 0
    end
    if f_settled < 0
      echo "pump measurement failed: no FBG edge at the settled compare of pump $pump"
      set first_ok = 0
    end
  end
  if $first_ok = 1
    let error_first = (f_first - t_first)*1e12
    let error_settled = (f_settled - t_settled)*1e12
    if abs(error_first - error_settled) > 1
      echo "pump measurement failed: the first compare at $&error_first ps and the settled one at $&error_settled ps differ in pump $pump"
      set first_ok = 0
    end
  end

  * charges, in percent of the settled one
  if $first_ok = 1
    let q_first = 1
    let q_settled = 1
    let a = t_first - $tref/4
    let b = t_first + $tref/2
    meas tran q_first integ i(vq4$pump) from=$&a to=$&b
    let a = t_settled - $tref/4
    let b = t_settled + $tref/2
    meas tran q_settled integ i(vq4$pump) from=$&a to=$&b
    if q_first = 1
      echo "pump measurement failed: no charge at the first compare of pump $pump"
      set first_ok = 0
    end
    if q_settled*error_settled <= 0
      echo "pump measurement failed: the settled compare at $&error_settled ps has no charge of its sign in pump $pump"
      set first_ok = 0
    end
  end
  if $first_ok = 1
    let percent = 100*q_first/q_settled
    let off = abs(percent - 100)
    let q_first_fc = q_first*1e15
    let q_settled_fc = q_settled*1e15
    echo "first compare at $&error_first ps: $&q_first_fc fC against $&q_settled_fc fC settled, $&percent percent"
    let worst_off = $first_worst_off
    if off > worst_off
      set first_worst = "$&percent"
      set first_worst_off = "$&off"
    end
    if error_settled > 0
      set first_late = 1
    else
      set first_early = 1
    end
  end
end

if $first_ok = 1
  if $first_late = 0
    echo "pump measurement failed: no pump with FBG late"
    set first_ok = 0
  end
  if $first_early = 0
    echo "pump measurement failed: no pump with FBG early"
    set first_ok = 0
  end
end
if $first_ok = 1
  echo "first_compare_pct = $first_worst"
end
