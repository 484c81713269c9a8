* Retime margins, the worse of the two frequencies: reads the shell variables that retime_sel.inc keeps at 4 and 7.5 GHz
if $?setup_margin*$?setup_margin_fast*$?hold_margin*$?hold_margin_fast = 0
  echo "retime measurement failed: a margin at 4 or 7.5 GHz is missing"
else
  let retime_setup_ps = $setup_margin
  if $setup_margin_fast < retime_setup_ps
    let retime_setup_ps = $setup_margin_fast
  end
  let retime_hold_ps = $hold_margin
  if $hold_margin_fast < retime_hold_ps
    let retime_hold_ps = $hold_margin_fast
  end
  echo "retime_setup_ps = $&retime_setup_ps"
  echo "retime_hold_ps = $&retime_hold_ps"
end
