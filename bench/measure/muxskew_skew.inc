* Injected edge: reads the shell variables half_text, t_stop, ring_inn_lag_text, ring_to_inp, ring_to_fbg and ring_to_next_text, and the nodes xd.n4, xd.p1, xd.n1, xd.p2, ref and refg
if $?half_text*$?ring_inn_lag_text*$?ring_to_inp*$?ring_to_fbg*$?ring_to_next_text = 0
  echo "muxskew measurement failed: no ring leg figures from the run with injection off"
else
  let t_end = time[length(time) - 1]
  let t_ref = -1
  let t_ring = -1
  let t_inp = -1
  let t_refg = -1
  let t_inn = -1
  let t_next = -1
  meas tran t_ref when v(ref)=$half_text rise=2 td=400p
  meas tran t_ring when v(xd.n4)=$half_text rise=4 td=400p
  let t_from = t_ring - 30p
  meas tran t_inp when v(xd.p1)=$half_text fall=1 td=$&t_from
  meas tran t_refg when v(refg)=$half_text rise=2 td=400p
  meas tran t_inn when v(xd.n1)=$half_text rise=1 td=$&t_from
  meas tran t_next when v(xd.p2)=$half_text rise=1 td=$&t_inp

  * Reference leg and its replica, and the lag of INN behind INP on the
  * injected edge over that on a ring edge. The skew is taken at INP and again
  * at the second stage's output, where the sharper injected edge has moved
  * the ring by the second stage's response to its slope.
  if t_end < $t_stop - 1p
    echo "muxskew measurement failed: the run with injection on ended at $&t_end, before $t_stop"
  else
    if (t_ref < 0) | (t_ring < 0) | (t_inp < t_from) | (t_refg < 0) | (t_inn < t_from) | (t_next < t_inp)
      echo "muxskew measurement failed: a ring, REF or REFG edge is missing with injection on"
    else
      let halves_ps = (t_inn - t_inp - $ring_inn_lag_text)*1e12
      let ref_to_inp_ps = (t_inp - t_ref)*1e12
      let ref_to_refg_ps = (t_refg - t_ref)*1e12
      let ref_lead_ps = (t_ring - t_ref)*1e12
      let skew = (ref_to_inp_ps - ref_to_refg_ps) - ($ring_to_inp - $ring_to_fbg)
      let ref_to_next = (t_next - t_ref)*1e12
      let skew_next = (ref_to_next - ref_to_refg_ps) - ($ring_to_next_text - $ring_to_fbg)
      echo "ref_to_inp_ps = $&ref_to_inp_ps"
      echo "ref_to_refg_ps = $&ref_to_refg_ps"
      echo "ref_lead_ps = $&ref_lead_ps"
      echo "skew_ps = $&skew"
      echo "halves_ps = $&halves_ps"
      echo "skew_next_ps = $&skew_next"
    end
  end
end
