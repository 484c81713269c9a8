* Lock measurement of a loop run. It needs the vectors half, full, tref, t_end,
* t_first (REFG edges after it are compared) and ncycles, and the nodes xdut.refg,
* xdut.fbg, vctrl and i(vdd).
* With the variable compares_only set, a REFG edge is compared only while RSTB is
* high, so the REF edges of a restart, which the PFD doesn't see, are left out,
* and the rows are numbered by compare.
* Each compare's VCTRL step is taken between the levels 1 ns ahead of its REFG edge
* and of the next, and must have the sign of the compare's error (a late ring, error
* above zero, raises VCTRL). Only errors of 2 ps or more are judged, because near
* zero the pump's own offset sets the step.
.control
* A failed measure keeps its old value, so each one is preset and checked, and
* nothing is printed from a run that stopped early or missed an edge.
let measured = 1
let t_last = time[length(time) - 1]
if t_last < t_end - 1p
  echo "lock measurement failed: the run ended at $&t_last, before $&t_end"
  let measured = 0
end

* phase error at the PFD inputs, cycle by cycle
let k = 1
let row = 0
let worst = -1
let sign_steps = 0
let wrong_sign_steps = 0
echo "cycle t_ref_ns error_ps vctrl_v" > cycles.txt
while k <= ncycles
  let t_rg = -1
  meas tran t_rg when v(xdut.refg)=$&half rise=$&k td=$&t_first
  if t_rg < 0
    echo "lock measurement failed: no REFG edge $&k"
    let measured = 0
    break
  end
  let compared = 1
  if $?compares_only
    let rstb_at = -1
    meas tran rstb_at find v(rstb) at=$&t_rg
    * A held RSTB can read a few nanovolts below zero, so only the preset is a miss.
    if rstb_at < -0.5
      echo "lock measurement failed: no RSTB level at REFG edge $&k"
      let measured = 0
      break
    end
    if rstb_at < half
      let compared = 0
    end
  end
  if compared
    let row = row + 1
    let window = t_rg - 2n
    let t_fb = -1
    meas tran t_fb when v(xdut.fbg)=$&half rise=1 td=$&window
    if t_fb < 0
      echo "lock measurement failed: no FBG edge at cycle $&row"
      let measured = 0
      break
    end
    let err = (t_fb - t_rg)*1e12
    meas tran v_at find v(vctrl) at=$&t_rg
    echo "$&row $&t_rg $&err $&v_at" >> cycles.txt
    let t_before = t_rg - 1n
    meas tran v_before find v(vctrl) at=$&t_before
    if row > 1
      if abs(err_last) >= 2
        let sign_steps = sign_steps + 1
        if (v_before - v_last)*err_last <= 0
          let wrong_sign_steps = wrong_sign_steps + 1
          echo "VCTRL step after compare $&row_last has the wrong sign"
        end
      end
    end
    let err_last = err
    let v_last = v_before
    let row_last = row
    if k > ncycles - 8
      if abs(err) > worst
        let worst = abs(err)
      end
    end
    if row = 1
      let start_err = err
    end
  end
  let k = k + 1
end

* supply power over the last eight cycles
let t_from = t_end - 8*tref
let i_avg = 0
meas tran i_avg avg i(vdd) from=$&t_from to=$&t_end
if i_avg >= 0
  echo "lock measurement failed: no supply current from $&t_from to $&t_end"
  let measured = 0
end
let power = -i_avg*full*1e3

wrdata lock_wave.txt v(vctrl) v(xdut.refg) v(xdut.fbg)

if measured
  echo "start_error_ps = $&start_err"
  echo "lock_error_ps = $&worst"
  echo "power_mw = $&power"
  echo "sign_steps = $&sign_steps"
  echo "wrong_sign_steps = $&wrong_sign_steps"
end
rusage totalcputime
.endc
