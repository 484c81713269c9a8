* Ring release after REF stopped inside a hold; reads the shell variables level,
* hold_worst and hold_runs, the vector tref and the nodes vdd, ref, divck,
* xdut.xdline.p1 (the first stage's output) and xdut.xdline.xm.run
* The release counts from the last REF rising edge to the ring's first edge, P1
* falling, and only when DIVCK rises and falls within two reference periods after it,
* its first pulse lasting a quarter period or more, as a divided clock's does. The
* timer's limit runs from REF's last edge, falling when stopped low and rising when
* stopped high, to the mux's RUN rising.
let hd_half = v(vdd)[length(v(vdd)) - 1]/2
let hd_ok = 1
let t_now = time[length(time) - 1]
let t_rise = -1
let t_fall = -1
let t_run = -1
let t_ring = -1
let t_div1 = -1
let t_div2 = -1
meas tran t_rise when v(ref)=$&hd_half rise=last
if t_rise < 0
  echo "startup measurement failed: no REF rising edge in the hold run"
  let hd_ok = 0
else
  let t_last = t_rise
  if $level = 0
    meas tran t_fall when v(ref)=$&hd_half fall=1 td=$&t_rise
    let t_last = t_fall
    if t_fall < 0
      echo "startup measurement failed: REF never fell after its last rise in the stop-low hold run"
      let hd_ok = 0
    end
  else
    if v(ref)[length(v(ref)) - 1] < hd_half
      echo "startup measurement failed: REF is low at the end of the stop-high hold run"
      let hd_ok = 0
    end
  end
end
if hd_ok
  meas tran t_run when v(xdut.xdline.xm.run)=$&hd_half rise=1 td=$&t_last
  meas tran t_ring when v(xdut.xdline.p1)=$&hd_half fall=1 td=$&t_rise
  if t_run < 0
    echo "startup measurement failed: RUN never rose after REF's last edge"
    let hd_ok = 0
  end
  if t_ring < 0
    echo "startup measurement failed: no ring edge after the last REF rising edge"
    let hd_ok = 0
  end
end
if hd_ok
  meas tran t_div1 when v(divck)=$&hd_half cross=1 td=$&t_ring
  meas tran t_div2 when v(divck)=$&hd_half cross=2 td=$&t_ring
  if t_div2 < 0
    if t_now < t_ring + 2*tref
      echo "startup measurement failed: the hold run ended at $&t_now, before DIVCK rose and fell"
    else
      echo "startup measurement failed: DIVCK did not rise and fall after the ring's first edge"
    end
    let hd_ok = 0
  else
    if t_div2 > t_ring + 2*tref
      echo "startup measurement failed: DIVCK's second edge came at $&t_div2, over two reference periods after the ring's first edge at $&t_ring"
      let hd_ok = 0
    else
      if t_div2 - t_div1 < tref/4
        let pulse = t_div2 - t_div1
        echo "startup measurement failed: DIVCK's first pulse after the ring's first edge lasts $&pulse, too short for a divided clock"
        let hd_ok = 0
      end
    end
  end
end
if hd_ok
  let hold_ns = (t_ring - t_rise)*1e9
  let limit_ns = (t_run - t_last)*1e9
  if $level = 0
    echo "hold_low_ns = $&hold_ns"
    echo "timer_low_ns = $&limit_ns"
  else
    echo "hold_high_ns = $&hold_ns"
    echo "timer_high_ns = $&limit_ns"
  end
  let hold_worst = max($hold_worst, hold_ns)
  set hold_worst = "$&hold_worst"
  let hold_runs = $hold_runs + 1
  set hold_runs = "$&hold_runs"
end
