* Flop capture of one bisection run: reads the shell variable t_stop
let half = v(vdd)[0]/2
let t_end = time[length(time) - 1]
let te = -1
let tr = -1
let tf = -1
let q_rise = -1
let q_fall = -1
meas tran te when v(ckc)=$&half fall=3
meas tran tr when v(dr)=$&half rise=1
meas tran tf when v(df)=$&half fall=1
let tq = te + 125e-12
meas tran q_rise find v(qr) at=$&tq
meas tran q_fall find v(qf) at=$&tq

* Each data edge's offset from the clock edge is kept under the outcome,
* captured (QR high, QF low) or missed.
set rise_taken = 0
set fall_taken = 0
if t_end < $t_stop - 1p
  echo "retime measurement failed: a flop run ended at $&t_end, before $t_stop"
  set retime_capture_failed = 1
else
  if (te < 0) | (tr < 0) | (tf < 0) | (q_rise eq -1) | (q_fall eq -1)
    echo "retime measurement failed: no third clock edge, data edge or output in a flop run"
    set retime_capture_failed = 1
  else
    let orn = tr - te
    let ofn = tf - te
    if q_rise > half
      set rise_taken = 1
      set orpass = "$&orn"
    else
      set orfail = "$&orn"
    end
    if q_fall < half
      set fall_taken = 1
      set ofpass = "$&ofn"
    else
      set offail = "$&ofn"
    end
  end
end
