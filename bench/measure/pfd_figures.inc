* PFD bench figures: reads the shell variables that pfd_compare.inc sets for every error

* every error's run measured
let have = $?dv_m100*$?dv_m40*$?dv_m25*$?dv_m10*$?dv_m3*$?dv_z*$?dv_p3*$?dv_p10*$?dv_p25*$?dv_p40*$?dv_p100
if have = 0
  echo "pfd measurement failed: an error's run was not measured"
else

  * gain
  let dvdt_gain_mv_per_ps = ($dv_p10 - $dv_m10)/20
  let q_per_ps_fc = ($q_p10 - $q_m10)/20
  echo "dvdt_gain_mv_per_ps = $&dvdt_gain_mv_per_ps"
  echo "q_per_ps_fc = $&q_per_ps_fc"
  echo "q_zero_fc = $q_z"

  * Dead zone: the smallest tested error from which on every response has its
  * sign. It reads 1000 when even 100 ps of either sign moves VCTRL the wrong way.
  let deadzone_ps = 1000
  let ok = ($dv_p100 gt 0)*($dv_m100 lt 0)
  if ok gt 0
    let deadzone_ps = 100
  end
  let ok = ok*($dv_p40 gt 0)*($dv_m40 lt 0)
  if ok gt 0
    let deadzone_ps = 40
  end
  let ok = ok*($dv_p25 gt 0)*($dv_m25 lt 0)
  if ok gt 0
    let deadzone_ps = 25
  end
  let ok = ok*($dv_p10 gt 0)*($dv_m10 lt 0)
  if ok gt 0
    let deadzone_ps = 10
  end
  let ok = ok*($dv_p3 gt 0)*($dv_m3 lt 0)
  if ok gt 0
    let deadzone_ps = 3
  end
  echo "deadzone_ps = $&deadzone_ps"

  * window and lead bits
  let win_ok = ($win_m10 eq 1)*($win_p10 eq 1)*($win_m25 eq 1)*($win_p25 eq 1)*($win_m40 eq 0)*($win_p40 eq 0)*($win_m100 eq 0)*($win_p100 eq 0)
  let lead_ok = ($lead_m100 eq 0)*($lead_m40 eq 0)*($lead_m25 eq 0)*($lead_m10 eq 0)*($lead_m3 eq 0)*($lead_p3 eq 1)*($lead_p10 eq 1)*($lead_p25 eq 1)*($lead_p40 eq 1)*($lead_p100 eq 1)
  echo "win_ok = $&win_ok"
  echo "lead_ok = $&lead_ok"
end

* PFD supply at zero error
if $?supply_z
  echo "pfd_supply_ua = $supply_z"
else
  echo "pfd measurement failed: no supply charge over a whole reference period at zero error"
end
