* Injection range of one run; needs half, tz, tk, t_end, side and the names range_name and release_name, and v(ref), v(xd.n4), v(xd.p1)
* Every time is preset to -1, because a failed meas keeps the old value.
let ir_ok = 1
let ir_last = time[length(time) - 1]
if ir_last < t_end - 1p
  echo "inject measurement failed: the run for $range_name ended at $&ir_last, before $&t_end"
  let ir_ok = 0
end

* release delay, and the first stage's delay on a free ring edge
let t_r0 = -1
let t_p0 = -1
let t_p2 = -1
let t_n2 = -1
meas tran t_r0 when v(ref)=$&half rise=1 td=$&tz
meas tran t_p0 when v(xd.p1)=$&half fall=1 td=$&tz
meas tran t_p2 when v(xd.p1)=$&half fall=3 td=$&tz
if t_p2 > 0
  let ir_from = t_p2 - 0.4*tk
  meas tran t_n2 when v(xd.n4)=$&half rise=1 td=$&ir_from
end
if t_r0 < 0
  echo "inject measurement failed: no releasing REF edge for $range_name"
  let ir_ok = 0
end
if t_p0 < 0
  echo "inject measurement failed: no first-stage edge after the release for $range_name"
  let ir_ok = 0
end
if t_n2 < 0
  echo "inject measurement failed: no free ring edge for $range_name"
  let ir_ok = 0
end
let d_ring = t_p2 - t_n2
let release_ps = (t_p0 - t_r0)*1e12

* Each injection in turn until the first that is not corrected: the
* reference edge, the ring's own edge at the mux input, the first-stage
* edge and the next rising one. The range is the last offset corrected
* within 1 ps, interpolated on the error up to the first that is not. An
* extra edge (the first stage back up within 0.3 of a period) ends it at
* the last good offset.
let d_ref = 0
let best = 0
let x_last = 0
let e_last = 0
let done = 1 - ir_ok
let j = 0
while j < 8
  if done = 0
    let n = j + 2
    let t_ref = -1
    let t_own = -1
    let t_in = -1
    let t_back = -1
    meas tran t_ref when v(ref)=$&half rise=$&n td=$&tz
    if t_ref > 0
      let ir_from = t_ref - 0.45*tk
      meas tran t_own when v(xd.n4)=$&half rise=1 td=$&ir_from
      meas tran t_in when v(xd.p1)=$&half fall=1 td=$&ir_from
    end
    if t_in > 0
      meas tran t_back when v(xd.p1)=$&half rise=1 td=$&t_in
    end
    if t_back < 0
      echo "inject measurement failed: injection $&j for $range_name has a missing edge"
      let ir_ok = 0
      let done = 1
    end
    if t_own < 0
      echo "inject measurement failed: no ring edge at injection $&j for $range_name"
      let ir_ok = 0
      let done = 1
    end
  end
  if done = 0
    if j = 0
      let d_ref = t_in - t_ref
    end
    let x = abs(((t_ref + d_ref) - (t_own + d_ring))/tk)
    let e = abs(t_in - (t_ref + d_ref))*1e12
    let gap = (t_back - t_in)/tk
    echo "injection $&j offset $&x error_ps $&e gap $&gap"
    if j > 0
      if gap < 0.3
        let done = 1
      else
        if e > 1
          if j > 1
            let best = x_last + (x - x_last)*(1 - e_last)/(e - e_last)
          end
          let done = 1
        else
          let best = x
        end
      end
    end
    let x_last = x
    let e_last = e
  end
  let j = j + 1
end

if ir_ok
  let d_ring_ps = d_ring*1e12
  let d_ref_ps = d_ref*1e12
  echo "$range_name d_ring_ps $&d_ring_ps d_ref_ps $&d_ref_ps"
  echo "$range_name = $&best"
  if side = 1
    echo "$release_name = $&release_ps"
  end
end
