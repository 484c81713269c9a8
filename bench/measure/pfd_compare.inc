* PFD bench, one error's run: reads the shell variables lab, tstop and thold

* Both clock edges come at 1 ns. VCTRL and the pump's charge are read from
* 0.95 ns to 2.15 ns, LEAD and WIN at 2.1 ns and again at thold.
let vmid = v(vdd)[0]/2
let t_end = time[length(time) - 1]
let t_v0 = -1
let t_v1 = -1
let t_q = -1
let t_la = -1
let t_lb = -1
let t_wa = -1
let t_wb = -1
meas tran t_v0 find v(vctrl) at=0.95n
meas tran t_v1 find v(vctrl) at=2.15n
meas tran t_q integ i(Vam) from=0.95n to=2.15n
meas tran t_la find v(lead) at=2.1n
meas tran t_lb find v(lead) at=$thold
meas tran t_wa find v(win) at=2.1n
meas tran t_wb find v(win) at=$thold

* The PFD's supply is averaged over a whole reference period, in the runs
* that reach 4.95 ns. The falling clock edges at 3 ns draw about a quarter of
* it, which a window around the rising edges alone leaves out. The charge is
* preset positive, a sign that the supply can't have.
let t_if = 1
if t_end >= 4.95n - 1p
  meas tran t_if integ i(Vddf) from=0.95n to=4.95n
end

* A failed measure keeps its preset, so every one is checked.
unset dv_{$lab}
unset q_{$lab}
unset lead_{$lab}
unset win_{$lab}
unset supply_{$lab}
let found = (t_v0 ne -1)*(t_v1 ne -1)*(t_q ne -1)*(t_la ne -1)*(t_lb ne -1)*(t_wa ne -1)*(t_wb ne -1)
if t_end < $tstop - 1p
  echo "pfd measurement failed: the run at error $lab ended at $&t_end, before $tstop"
else
  if found = 0
    echo "pfd measurement failed: a reading at error $lab is missing"
  else
    let dv = (t_v1 - t_v0)*1e3
    let q = t_q*1e15
    let lead_bit = (t_la gt vmid)*(t_lb gt vmid) + 2*((t_la gt vmid) ne (t_lb gt vmid))
    let win_bit = (t_wa gt vmid)*(t_wb gt vmid) + 2*((t_wa gt vmid) ne (t_wb gt vmid))
    echo "dv_{$lab}_mv = $&dv"
    echo "q_{$lab}_fc = $&q"
    echo "lead_{$lab} = $&lead_bit"
    echo "win_{$lab} = $&win_bit"
    set dv_{$lab} = "$&dv"
    set q_{$lab} = "$&q"
    set lead_{$lab} = "$&lead_bit"
    set win_{$lab} = "$&win_bit"
    if t_if < 0
      let pfd_ua = -t_if/4e-9*1e6
      set supply_{$lab} = "$&pfd_ua"
    end
  end
end
