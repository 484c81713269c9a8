* Static pump figures, from shell variables and the sweep vectors of the current plot:
* iref_supply, vpre, idle_supply, iup_mid, idn_mid, iup_code11, iup_code00, idn_trim0,
* idn_trim63 (amperes and volts), sweep_low, sweep_high; iup_sweep, idn_sweep, vc_sweep
* Currents are taken in their own direction, so a negative one means a swapped
* source or a run that failed, and no figure is printed from it.
set static_ok = 1
if $?iref_supply = 0
  set static_ok = 0
end
if $?vpre = 0
  set static_ok = 0
end
if $?idle_supply = 0
  set static_ok = 0
end
if $?iup_mid = 0
  set static_ok = 0
end
if $?idn_mid = 0
  set static_ok = 0
end
if $?iup_code11 = 0
  set static_ok = 0
end
if $?iup_code00 = 0
  set static_ok = 0
end
if $?idn_trim0 = 0
  set static_ok = 0
end
if $?idn_trim63 = 0
  set static_ok = 0
end
if $?sweep_low = 0
  set static_ok = 0
end
if $?sweep_high = 0
  set static_ok = 0
end

if $static_ok = 0
  echo "pump measurement failed: a static current or voltage was not set"
else
  foreach value $iref_supply $idle_supply $iup_mid $idn_mid $iup_code11 $iup_code00 $idn_trim0 $idn_trim63
    if $value <= 0
      set static_ok = 0
    end
  end
  if $static_ok = 0
    echo "pump measurement failed: a supply or pump current is not positive"
  end
end

* the sweep must run over the whole usable range, both currents in their own direction
if $static_ok = 1
  let sweep_points = length(vc_sweep)
  if length(iup_sweep) <> sweep_points
    echo "pump measurement failed: the UP and DN sweeps differ in length"
    set static_ok = 0
  end
end
if $static_ok = 1
  let sweep_start = vc_sweep[0]
  let sweep_end = vc_sweep[sweep_points - 1]
  if abs(sweep_start - $sweep_low) > 1m
    echo "pump measurement failed: the sweep starts at $&sweep_start, not $sweep_low"
    set static_ok = 0
  end
  if abs(sweep_end - $sweep_high) > 1m
    echo "pump measurement failed: the sweep ends at $&sweep_end, not $sweep_high"
    set static_ok = 0
  end
  if vecmin(iup_sweep) <= 0
    echo "pump measurement failed: UP is not positive over the sweep"
    set static_ok = 0
  end
  if vecmin(idn_sweep) <= 0
    echo "pump measurement failed: DN is not positive over the sweep"
    set static_ok = 0
  end
end

if $static_ok = 1
  let mismatch = abs(iup_sweep - idn_sweep)/((iup_sweep + idn_sweep)/2)*100
  let mismatch_pct = vecmax(mismatch)
  let iref_supply_ua = $iref_supply*1e6
  let vpre_v = $vpre
  let pump_idle_ua = $idle_supply*1e6
  let icp_up_ua = $iup_mid*1e6
  let icp_dn_ua = $idn_mid*1e6
  let icp_range_ratio = $iup_code11/$iup_code00
  let trim_low_pct = ($idn_trim0/$idn_mid - 1)*100
  let trim_high_pct = ($idn_trim63/$idn_mid - 1)*100
  echo "iref_supply_ua = $&iref_supply_ua"
  echo "vpre_v = $&vpre_v"
  echo "pump_idle_ua = $&pump_idle_ua"
  echo "mismatch_pct = $&mismatch_pct"
  echo "icp_up_ua = $&icp_up_ua"
  echo "icp_dn_ua = $&icp_dn_ua"
  echo "icp_range_ratio = $&icp_range_ratio"
  echo "trim_low_pct = $&trim_low_pct"
  echo "trim_high_pct = $&trim_high_pct"
end
