* Retime supply power over one SEL period: reads sr and sr2 from retime_sel.inc and the shell variable t_stop
let t_end = time[length(time) - 1]

* supply current preset positive, a sign that the supply can't have
let irt = 1
if t_end < $t_stop - 1p
  echo "retime measurement failed: the run for the supply power ended at $&t_end, before $t_stop"
else
  if (sr < 0) | (sr2 < sr)
    echo "retime measurement failed: no SEL period for the supply power"
  else
    meas tran irt avg i(vrt) from=$&sr to=$&sr2
    if irt >= 0
      echo "retime measurement failed: no supply current from $&sr to $&sr2"
    else
      let retime_uw = -irt*v(vdd)[0]*1e6
      echo "retime_uw = $&retime_uw"
    end
  end
end
