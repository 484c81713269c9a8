* TC period, clock to TC and supply power: reads tk, ra from divider_tc.inc, b2 and b4 from divider_count.inc, and t_stop
let half = v(vdd)[0]/2
let t_end = time[length(time) - 1]
let fa = -1
let rb = -1
let k = -1
meas tran fa when v(tc)=$&half fall=1 td=$&ra
meas tran rb when v(tc)=$&half rise=1 td=$&fa
let tdk = ra - tk
meas tran k when v(ck)=$&half rise=1 td=$&tdk
* supply current preset positive, a sign that the supply can't have
let idiv = 1
meas tran idiv avg i(vdiv) from=$&b2 to=$&b4

if t_end < $t_stop - 1p
  echo "divider measurement failed: the run at ratio $&ratio ended at $&t_end, before $t_stop"
else
  if (ra < 0) | (b2 < 0) | (b4 < 0) | (fa < ra) | (rb < fa) | (k < 0) | (idiv >= 0)
    echo "divider measurement failed: no second TC pulse, clock edge or supply current at ratio $&ratio"
  else
    let tcp = floor((rb - ra)/tk + 0.5)
    let ck_to_tc_ps = (ra - k)*1e12
    let divider_uw = -idiv*v(vdd)[0]*1e6
    echo "tc_period$&ratio = $&tcp"
    echo "ck_to_tc_ps = $&ck_to_tc_ps"
    echo "divider_uw = $&divider_uw"
  end
end
