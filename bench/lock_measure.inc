* Lock measurement of a loop run. It needs the vectors half, full, tref, t_end,
* t_first (REFG edges after it are compared) and ncycles, and the nodes xdut.refg,
* xdut.fbg, xdut.sel, xdut.xdline.n4, ref, vctrl and i(vdd).
.control
* phase error at the PFD inputs, cycle by cycle
let k = 1
let worst = -1
echo "cycle t_ref_ns error_ps vctrl_v" > cycles.txt
while k <= ncycles
  meas tran t_rg when v(xdut.refg)=$&half rise=$&k td=$&t_first
  let window = t_rg - 2n
  meas tran t_fb when v(xdut.fbg)=$&half rise=1 td=$&window
  let err = (t_fb - t_rg)*1e12
  meas tran v_at find v(vctrl) at=$&t_rg
  echo "$&k $&t_rg $&err $&v_at" >> cycles.txt
  if k > ncycles - 8
    if abs(err) > worst
      let worst = abs(err)
    end
  end
  if k = 1
    let start_err = err
  end
  let k = k + 1
end

* SEL margins around the last injected edge
let window = t_rg - 1n
meas tran t_selr when v(xdut.sel)=$&half rise=1 td=$&window
meas tran t_ringr when v(xdut.xdline.n4)=$&half rise=1 td=$&t_selr
meas tran t_refr when v(ref)=$&half rise=1 td=$&window
meas tran t_self when v(xdut.sel)=$&half fall=1 td=$&t_selr
meas tran t_ringf when v(xdut.xdline.n4)=$&half fall=1 td=$&t_ringr
let sel_rise = (min(t_ringr, t_refr) - t_selr)*1e12
let sel_fall = (min(t_self - max(t_ringr, t_refr), t_ringf - t_self))*1e12

* supply power over the last eight cycles
let t_from = t_end - 8*tref
meas tran i_avg avg i(vdd) from=$&t_from to=$&t_end
let power = -i_avg*full*1e3

wrdata lock_wave.txt v(vctrl) v(xdut.refg) v(xdut.fbg)

echo "start_error_ps = $&start_err"
echo "lock_error_ps = $&worst"
echo "sel_rise_margin_ps = $&sel_rise"
echo "sel_fall_margin_ps = $&sel_fall"
echo "power_mw = $&power"
rusage totalcputime
.endc
