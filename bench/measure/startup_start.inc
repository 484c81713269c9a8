* Start-up figures; reads the vector ratio and the nodes vdd, start, divck and xdut.vpre
let st_half = v(vdd)[length(v(vdd)) - 1]/2
let st_ok = 1
let t_start = -1
let t_div2 = -1
let t_div3 = -1
let v_pre = -1
meas tran t_start when v(start)=$&st_half fall=1
if t_start < 0
  echo "startup measurement failed: START never fell"
  let st_ok = 0
else
  meas tran t_div2 when v(divck)=$&st_half rise=2 td=$&t_start
  meas tran t_div3 when v(divck)=$&st_half rise=3 td=$&t_start
  if t_div3 < 0
    echo "startup measurement failed: no third DIVCK edge after START fell"
    let st_ok = 0
  else
    meas tran v_pre find v(xdut.vpre) at=$&t_div3
  end
end
if st_ok
  let start_ns = (t_div3 - t_start)*1e9
  let vpre_ghz = ratio/(t_div3 - t_div2)/1e9
  let vpre_mv = v_pre*1e3
  echo "divck_start_ns = $&start_ns"
  echo "vpre_ring_ghz = $&vpre_ghz"
  echo "vpre_mv = $&vpre_mv"
end
