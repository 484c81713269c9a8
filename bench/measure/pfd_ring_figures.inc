* PFD bench, ring-width figures: reads the shell variables that pfd_ring.inc sets

let have = $?winr_m40*$?winr_m10*$?winr_p10*$?winr_p40
if have = 0
  echo "pfd measurement failed: a ring-width run was not measured"
else
  let win_ring_in_frac = $winr_m10
  if $winr_p10 lt win_ring_in_frac
    let win_ring_in_frac = $winr_p10
  end
  let win_ring_out_frac = $winr_m40
  if $winr_p40 gt win_ring_out_frac
    let win_ring_out_frac = $winr_p40
  end
  let lead_ring_ok = ($leadr_m40 lt 0.5)*($leadr_m10 lt 0.5)*($leadr_p10 gt 0.5)*($leadr_p40 gt 0.5)
  echo "win_ring_in_frac = $&win_ring_in_frac"
  echo "win_ring_out_frac = $&win_ring_out_frac"
  echo "lead_ring_ok = $&lead_ring_ok"
end
