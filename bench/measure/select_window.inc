* First window after a restart; needs half, tz, tk, ratio and t_end, and v(ref), v(xd.xm.seli), v(xd.n4), v(xd.p1)
* Every time is preset to -1, because a failed meas keeps the old value.
let sw_ok = 1
let sw_last = time[length(time) - 1]
if sw_last < t_end - 1p
  echo "select measurement failed: the run at ratio $&ratio ended at $&sw_last, before $&t_end"
  let sw_ok = 0
end

* ring edges from the released one to the one inside the first window
let t_first = -1
let t_selr = -1
let t_inside = -1
meas tran t_first when v(xd.p1)=$&half fall=1 td=$&tz
meas tran t_selr when v(xd.xm.seli)=$&half rise=1 td=$&tz
if t_selr > 0
  meas tran t_inside when v(xd.p1)=$&half fall=1 td=$&t_selr
end

* margins around the injected edge
let t_refr = -1
let t_ringr = -1
let t_self = -1
let t_ringf = -1
meas tran t_refr when v(ref)=$&half rise=2 td=$&tz
if t_selr > 0
  meas tran t_ringr when v(xd.n4)=$&half rise=1 td=$&t_selr
  meas tran t_self when v(xd.xm.seli)=$&half fall=1 td=$&t_selr
end
if t_ringr > 0
  meas tran t_ringf when v(xd.n4)=$&half fall=1 td=$&t_ringr
end

* release of the ring on the first reference edge
let t_p0 = -1
let t_r0 = -1
meas tran t_p0 when v(xd.p1)=$&half fall=1 td=$&tz
meas tran t_r0 when v(ref)=$&half rise=1 td=$&tz

if sw_ok
  if t_first < 0
    echo "select measurement failed: no ring edge after the release at ratio $&ratio"
    let sw_ok = 0
  end
  if t_selr < 0
    echo "select measurement failed: SELI never rose at ratio $&ratio"
    let sw_ok = 0
  end
  if t_inside < 0
    echo "select measurement failed: no ring edge inside the first window at ratio $&ratio"
    let sw_ok = 0
  end
  if t_refr < 0
    echo "select measurement failed: no second REF edge at ratio $&ratio"
    let sw_ok = 0
  end
  if t_ringr < 0
    echo "select measurement failed: no ring input edge in the window at ratio $&ratio"
    let sw_ok = 0
  end
  if t_self < 0
    echo "select measurement failed: SELI never fell at ratio $&ratio"
    let sw_ok = 0
  end
  if t_ringf < 0
    echo "select measurement failed: no ring input fall after the window at ratio $&ratio"
    let sw_ok = 0
  end
  if t_r0 < 0
    echo "select measurement failed: no releasing REF edge at ratio $&ratio"
    let sw_ok = 0
  end
end

if sw_ok
  let sw_count = floor((t_inside - t_first)/tk + 0.5)
  let sw_rise = (min(t_ringr, t_refr) - t_selr)*1e12
  let sw_fall = min(t_self - max(t_ringr, t_refr), t_ringf - t_self)*1e12
  let sw_period = tk*1e12
  let sw_lead = (t_ringr - t_refr)*1e12
  let sw_release = (t_p0 - t_r0)*1e12
  let sw_inject = (t_inside - t_refr)*1e12
  echo "ratio $&ratio period_ps $&sw_period ring_after_ref_ps $&sw_lead release_ps $&sw_release inject_ps $&sw_inject"
  echo "count_$&ratio = $&sw_count"
  echo "sel_rise_margin_$&ratio = $&sw_rise"
  echo "sel_fall_margin_$&ratio = $&sw_fall"
end
