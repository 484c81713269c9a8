* First compare after an enable, in percent of a settled one, the worse of the runs
* Reads $first_runs (plots, each of one pump at a fixed error), $tref, $vmid and the
* nodes en4, refg4, fbg4 and i(vq4) of each plot.
* EN is low from the start for at least 20 reference cycles. The first REFG edge
* after EN rises is the first compare and the sixth is the settled one. The
* pump's VBN and REP move by under 1 uV from the third compare on (copies of the
* pump_first deck at tt and ff, run outside the benches).
* A compare's charge is taken from a quarter period before its REFG edge to half a
* period after it. A failed measure keeps its old value, so each one is preset and
* checked, and nothing is printed once a run misses an edge or stops early.
set first_ok = 1
set first_worst = 0
set first_worst_off = -1
set first_late = 0
set first_early = 0
if $?first_runs = 0
  echo "pump measurement failed: no runs named for the first compare"
  set first_ok = 0
  set first_runs = ( )
end

foreach run $first_runs
  if $first_ok = 1
    let run_points = 0
    let run_points = length({$run}.time)
    if run_points < 2
      echo "pump measurement failed: no plot $run"
      set first_ok = 0
    end
  end

  * EN and the compares
  if $first_ok = 1
    setplot $run
    let t_en = -1
    let en_start = v(en4)[0]
    meas tran t_en when v(en4)=$vmid rise=1
    if t_en < 0
      echo "pump measurement failed: EN never rises in $run"
      set first_ok = 0
    end
    if en_start > $vmid
      echo "pump measurement failed: EN is high at the start of $run"
      set first_ok = 0
    end
  end
  if $first_ok = 1
    let parked = t_en/$tref
    if parked < 20
      echo "pump measurement failed: EN was low for only $&parked cycles in $run"
      set first_ok = 0
    end
  end
  if $first_ok = 1
    let t_first = -1
    let t_settled = -1
    meas tran t_first when v(refg4)=$vmid rise=1 td=$&t_en
    meas tran t_settled when v(refg4)=$vmid rise=6 td=$&t_en
    if t_first < 0
      echo "pump measurement failed: no REFG edge after EN rises in $run"
      set first_ok = 0
    end
    if t_settled < 0
      echo "pump measurement failed: no sixth REFG edge after EN rises in $run"
      set first_ok = 0
    end
  end
  if $first_ok = 1
    let t_last = time[length(time) - 1]
    let t_needed = t_settled + $tref/2
    if t_last < t_needed - 1p
      echo "pump measurement failed: $run ended at $&t_last, before $&t_needed"
      set first_ok = 0
    end
  end

  * the error at the two compares
  if $first_ok = 1
    let from_first = t_first - $tref/2
    let from_settled = t_settled - $tref/2
    let f_first = -1
    let f_settled = -1
    meas tran f_first when v(fbg4)=$vmid rise=1 td=$&from_first
    meas tran f_settled when v(fbg4)=$vmid rise=1 td=$&from_settled
    if f_first < 0
      echo "pump measurement failed: no FBG edge at the first compare of $run"
      set first_ok = 0
    end
    if f_settled < 0
      echo "pump measurement failed: no FBG edge at the settled compare of $run"
      set first_ok = 0
    end
  end
  if $first_ok = 1
    let error_first = (f_first - t_first)*1e12
    let error_settled = (f_settled - t_settled)*1e12
    if abs(error_first - error_settled) > 1
      echo "pump measurement failed: the first compare at $&error_first ps and the settled one at $&error_settled ps differ in $run"
      set first_ok = 0
    end
  end

  * charges, in percent of the settled one
  * The charge is the trapezoidal sum of i(vq4), as the solver's own. After
  * each compare that current flips sign from step to step, and meas integ,
  * which takes Simpson's rules over runs of equal steps, read a settled
  * compare up to 1.5% off in a copy of this deck at ff.
  if $first_ok = 1
    let q_run = integ(i(vq4))
    let q_from = 1
    let q_to = 1
    let a = t_first - $tref/4
    let b = t_first + $tref/2
    meas tran q_from find q_run at=$&a
    meas tran q_to find q_run at=$&b
    let q_first = q_to - q_from
    if q_from = 1 or q_to = 1
      echo "pump measurement failed: no charge at the first compare of $run"
      set first_ok = 0
    end
  end
  if $first_ok = 1
    let q_from = 1
    let q_to = 1
    let a = t_settled - $tref/4
    let b = t_settled + $tref/2
    meas tran q_from find q_run at=$&a
    meas tran q_to find q_run at=$&b
    let q_settled = q_to - q_from
    if q_from = 1 or q_to = 1
      echo "pump measurement failed: no charge at the settled compare of $run"
      set first_ok = 0
    end
  end
  if $first_ok = 1
    if q_settled*error_settled <= 0
      echo "pump measurement failed: the settled compare at $&error_settled ps has no charge of its sign in $run"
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
    echo "pump measurement failed: no run with FBG late"
    set first_ok = 0
  end
  if $first_early = 0
    echo "pump measurement failed: no run with FBG early"
    set first_ok = 0
  end
end
if $first_ok = 1
  echo "first_compare_pct = $first_worst"
end
