* TC width farthest from one period: reads the shell variables tc_width_12, tc_width_16 and tc_width_20 from divider_tc.inc
if $?tc_width_12*$?tc_width_16*$?tc_width_20 = 0
  echo "divider measurement failed: a TC width at ratio 12, 16 or 20 is missing"
else
  let width = $tc_width_16
  if abs($tc_width_12 - 1) > abs(width - 1)
    let width = $tc_width_12
  end
  if abs($tc_width_20 - 1) > abs(width - 1)
    let width = $tc_width_20
  end
  echo "tc_width_periods = $&width"
end
