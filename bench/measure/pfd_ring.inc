* PFD bench, one run with a ring-width FBG pulse: reads the shell variable lab

* LEAD and WIN are read at 3 ns, where REF falls and the logic samples them.
let t_end = time[length(time) - 1]
let t_lr = -1
let t_wr = -1
meas tran t_lr find v(lead) at=3n
meas tran t_wr find v(win) at=3n

unset leadr_{$lab}
unset winr_{$lab}
if t_end < 3n
  echo "pfd measurement failed: the ring-width run at error $lab ended at $&t_end, before 3 ns"
else
  let missing = (t_lr eq -1) + (t_wr eq -1)
  if missing > 0
    echo "pfd measurement failed: a reading of the ring-width run at error $lab is missing"
  else
    let lead_frac = t_lr/v(vdd)[0]
    let win_frac = t_wr/v(vdd)[0]
    echo "lead_ring_{$lab}_frac = $&lead_frac"
    echo "win_ring_{$lab}_frac = $&win_frac"
    set leadr_{$lab} = "$&lead_frac"
    set winr_{$lab} = "$&win_frac"
  end
end
