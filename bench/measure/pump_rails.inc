* UP charge at the bottom and DN charge at the top of VCTRL, each over its charge at mid-range
* Reads $vdd_s, $vmid and the nodes up3, dn3, vr3 and i(vr3) of the current plot. VCTRL
* (vr3) is held at 0.05 V, mid-range and VDD - 0.05 V in turn, and each level takes one
* UP-only and then one DN-only pulse. A pulse's charge is taken from 0.5 ns before its
* rising edge to 3 ns after, less the current that flowed in the 0.4 ns before that
* window. A failed measure keeps its old value, so each one is preset and checked, and
* nothing is printed once a pulse is missed or the run stops early.
set rail_ok = 1
foreach rail_index 1 2 3
  if $rail_index = 1
    set rail_level = low
  end
  if $rail_index = 2
    set rail_level = mid
  end
  if $rail_index = 3
    set rail_level = high
  end

  * the level's pulses
  if $rail_ok = 1
    let t_up = -1
    let t_dn = -1
    meas tran t_up when v(up3)=$vmid rise=$rail_index
    meas tran t_dn when v(dn3)=$vmid rise=$rail_index
    if t_up < 0
      echo "pump measurement failed: no UP pulse at the $rail_level level"
      set rail_ok = 0
    end
    if t_dn < 0
      echo "pump measurement failed: no DN pulse at the $rail_level level"
      set rail_ok = 0
    end
  end
  if $rail_ok = 1
    let t_last = time[length(time) - 1]
    if t_last < t_dn + 3n - 1p
      echo "pump measurement failed: the run ended at $&t_last"
      set rail_ok = 0
    end
  end

  * VCTRL at the level's value over both windows
  if $rail_ok = 1
    let vctrl_want = $vmid
    if $rail_index = 1
      let vctrl_want = 0.05
    end
    if $rail_index = 3
      let vctrl_want = $vdd_s - 0.05
    end
    let vctrl_from = -1
    let vctrl_to = -1
    let a = t_up - 0.9n
    let b = t_dn + 3n
    meas tran vctrl_from find v(vr3) at=$&a
    meas tran vctrl_to find v(vr3) at=$&b
    if abs(vctrl_from - vctrl_want) > 5m
      echo "pump measurement failed: VCTRL is $&vctrl_from before the $rail_level pulses, not $&vctrl_want"
      set rail_ok = 0
    end
    if abs(vctrl_to - vctrl_want) > 5m
      echo "pump measurement failed: VCTRL is $&vctrl_to after the $rail_level pulses, not $&vctrl_want"
      set rail_ok = 0
    end
  end

  * charges, UP and DN each positive in its own direction
  if $rail_ok = 1
    let q_up = 1
    let q_dn = 1
    let i_up0 = 1
    let i_dn0 = 1
    let a = t_up - 0.9n
    let b = t_up - 0.5n
    meas tran i_up0 avg i(vr3) from=$&a to=$&b
    let a = t_up - 0.5n
    let b = t_up + 3n
    meas tran q_up integ i(vr3) from=$&a to=$&b
    let a = t_dn - 0.9n
    let b = t_dn - 0.5n
    meas tran i_dn0 avg i(vr3) from=$&a to=$&b
    let a = t_dn - 0.5n
    let b = t_dn + 3n
    meas tran q_dn integ i(vr3) from=$&a to=$&b
    if q_up = 1
      echo "pump measurement failed: no UP charge at the $rail_level level"
      set rail_ok = 0
    end
    if q_dn = 1
      echo "pump measurement failed: no DN charge at the $rail_level level"
      set rail_ok = 0
    end
  end
  if $rail_ok = 1
    let q_up_fc = (q_up - i_up0*3.5n)*1e15
    let q_dn_fc = -(q_dn - i_dn0*3.5n)*1e15
    echo "rails, $rail_level level at $&vctrl_from V: UP $&q_up_fc fC, DN $&q_dn_fc fC"
    if $rail_index = 1
      set rail_up_low = "$&q_up_fc"
    end
    if $rail_index = 2
      set rail_up_mid = "$&q_up_fc"
      set rail_dn_mid = "$&q_dn_fc"
    end
    if $rail_index = 3
      set rail_dn_high = "$&q_dn_fc"
    end
  end
end

if $rail_ok = 1
  if $rail_up_mid <= 0
    echo "pump measurement failed: no UP charge at mid-range"
    set rail_ok = 0
  end
  if $rail_dn_mid <= 0
    echo "pump measurement failed: no DN charge at mid-range"
    set rail_ok = 0
  end
end
if $rail_ok = 1
  let rail_up_ratio = $rail_up_low/$rail_up_mid
  let rail_dn_ratio = $rail_dn_high/$rail_dn_mid
  let rail_ratio = rail_up_ratio
  if rail_dn_ratio < rail_up_ratio
    let rail_ratio = rail_dn_ratio
  end
  echo "rail_up_ratio = $&rail_up_ratio"
  echo "rail_dn_ratio = $&rail_dn_ratio"
  echo "rail_ratio = $&rail_ratio"
end
