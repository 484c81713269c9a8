* Charge and pulse widths of one compare each way
* Reads the plots $pulse_late and $pulse_early, $pulse_from, $pulse_to, $vmid and the nodes up2, dn2, i(vam).
* A failed measure keeps its old value, so each one is preset and checked, and
* nothing is printed from a run that stopped early or missed an edge.
set pulse_ok = 1

* late FBG: charge, the UP pulse and the reset pulse on DN
setplot $pulse_late
let t_last = time[length(time) - 1]
if t_last < $pulse_to - 1p
  echo "pump measurement failed: the late run ended at $&t_last"
  set pulse_ok = 0
end
let t_q = 1
let t_upw = -1
let t_dnw = -1
if $pulse_ok = 1
  meas tran t_q integ i(vam) from=$pulse_from to=$pulse_to
  meas tran t_upw trig v(up2) val=$vmid rise=1 targ v(up2) val=$vmid fall=1
  meas tran t_dnw trig v(dn2) val=$vmid rise=1 targ v(dn2) val=$vmid fall=1
  if t_q = 1
    echo "pump measurement failed: no charge in the late run"
    set pulse_ok = 0
  end
  if t_upw <= 0
    echo "pump measurement failed: no whole UP pulse in the late run"
    set pulse_ok = 0
  end
  if t_dnw <= 0
    echo "pump measurement failed: no whole reset pulse on DN in the late run"
    set pulse_ok = 0
  end
end
if $pulse_ok = 1
  let q_late = t_q*1e15
  let up_width = t_upw*1e12
  let reset_width = t_dnw*1e12
  set q_up_s = "$&q_late"
  set up_pulse_s = "$&up_width"
  set reset_pulse_s = "$&reset_width"
end

* early FBG: charge and the DN pulse
if $pulse_ok = 1
  setplot $pulse_early
  let t_last = time[length(time) - 1]
  if t_last < $pulse_to - 1p
    echo "pump measurement failed: the early run ended at $&t_last"
    set pulse_ok = 0
  end
end
if $pulse_ok = 1
  let t_q = 1
  let t_dnw = -1
  meas tran t_q integ i(vam) from=$pulse_from to=$pulse_to
  meas tran t_dnw trig v(dn2) val=$vmid rise=1 targ v(dn2) val=$vmid fall=1
  if t_q = 1
    echo "pump measurement failed: no charge in the early run"
    set pulse_ok = 0
  end
  if t_dnw <= 0
    echo "pump measurement failed: no whole DN pulse in the early run"
    set pulse_ok = 0
  end
end

if $pulse_ok = 1
  let q_dn_fc = -t_q*1e15
  let dn_pulse_ps = t_dnw*1e12
  echo "q_up_fc = $q_up_s"
  echo "up_pulse_ps = $up_pulse_s"
  echo "reset_pulse_ps = $reset_pulse_s"
  echo "q_dn_fc = $&q_dn_fc"
  echo "dn_pulse_ps = $&dn_pulse_ps"
end
