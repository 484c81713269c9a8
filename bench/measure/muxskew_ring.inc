* Ring leg with injection off: reads the shell variables half_text and t_stop and the nodes xd.n4, xd.p1, xd.n1, xd.p2, xd.p4, fbg and ref
set muxskew_ok = 0
if $?half_text = 0
  echo "muxskew measurement failed: no threshold from the free-running run"
else
  let t_end = time[length(time) - 1]
  let t_ring = -1
  let t_inp = -1
  let t_fbg = -1
  let t_p4 = -1
  let t_inn = -1
  let t_next = -1
  let t_ref = -1
  meas tran t_ring when v(xd.n4)=$half_text rise=4 td=400p
  meas tran t_inp when v(xd.p1)=$half_text fall=1 td=$&t_ring
  meas tran t_fbg when v(fbg)=$half_text rise=1 td=400p
  meas tran t_p4 when v(xd.p4)=$half_text rise=1 td=$&t_inp
  meas tran t_inn when v(xd.n1)=$half_text rise=1 td=$&t_ring
  meas tran t_next when v(xd.p2)=$half_text rise=1 td=$&t_inp
  meas tran t_ref when v(ref)=$half_text rise=2 td=400p

  * Ring leg and its replica on the edge inside the window, the stage delay,
  * and the lags kept for the injected run: INN behind INP and the second
  * stage's output behind the ring's edge. The deck takes the reference
  * driver's lag from t_ref and t_ring.
  if t_end < $t_stop - 1p
    echo "muxskew measurement failed: the run with injection off ended at $&t_end, before $t_stop"
  else
    if (t_ring < 0) | (t_inp < t_ring) | (t_fbg < 0) | (t_p4 < t_inp) | (t_inn < t_ring) | (t_next < t_inp) | (t_ref < 0)
      echo "muxskew measurement failed: a ring, FBG or REF edge is missing with injection off"
    else
      let ring_inn_lag = t_inn - t_inp
      let ring_to_inp_ps = (t_inp - t_ring)*1e12
      let ring_to_fbg_ps = (t_fbg - t_ring)*1e12
      let stage_ps = (t_p4 - t_inp)*1e12/3
      let ring_to_next = (t_next - t_ring)*1e12
      set ring_inn_lag_text = "$&ring_inn_lag"
      set ring_to_next_text = "$&ring_to_next"
      set ring_to_inp = "$&ring_to_inp_ps"
      set ring_to_fbg = "$&ring_to_fbg_ps"
      set muxskew_ok = 1
      echo "ring_to_inp_ps = $&ring_to_inp_ps"
      echo "ring_to_fbg_ps = $&ring_to_fbg_ps"
      echo "stage_ps = $&stage_ps"
    end
  end
end
