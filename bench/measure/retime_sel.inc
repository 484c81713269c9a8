* SEL and TC timing at one clock period: reads the vectors tk and tstart and the shell variables tag, t_stop, flipr and flipf
let half = v(vdd)[0]/2
let t_end = time[length(time) - 1]
let period_ps = tk*1e12

* SEL, one ring cycle high each count, from a Q2N fall to the next; its
* delay from the clock edge that sets it
let sr = -1
let sf = -1
let sr2 = -1
let n2 = -1
meas tran sr when v(sel)=$&half rise=1 td=$&tstart
meas tran sf when v(sel)=$&half fall=1 td=$&sr
meas tran sr2 when v(sel)=$&half rise=2 td=$&tstart
let tw = sr - tk/2
meas tran n2 when v(q2n)=$&half fall=1 td=$&tw

* terminal count against the Q2N falling edges around it
let cr = -1
let cf = -1
let e1 = -1
let e2 = -1
let tw = sr - tk
meas tran cr when v(tc)=$&half rise=1 td=$&tw
meas tran cf when v(tc)=$&half fall=1 td=$&cr
meas tran e1 when v(q2n)=$&half fall=1 td=$&cr
meas tran e2 when v(q2n)=$&half fall=1 td=$&cf

unset setup_margin{$tag}
unset hold_margin{$tag}
if t_end < $t_stop - 1p
  echo "retime measurement failed: the run at a $&period_ps ps clock ended at $&t_end, before $t_stop"
else

  * SEL figures
  if (sr < 0) | (sf < sr) | (sr2 < sf) | (n2 < 0)
    echo "retime measurement failed: a SEL or Q2N edge is missing at a $&period_ps ps clock"
  else
    let width = (sf - sr)*1e12
    let clk_to_sel = (sr - n2)*1e12
    let count = floor((sr2 - sr)/tk + 0.5)
    echo "sel_width{$tag}_ps = $&width"
    echo "clk_to_sel{$tag}_ps = $&clk_to_sel"
    echo "sel_period{$tag}_cycles = $&count"
  end

  * setup to the edge that takes each TC edge, hold from the one before
  if (sr < 0) | (cr < 0) | (cf < cr) | (e1 < cr) | (e2 < cf)
    echo "retime measurement failed: a TC or Q2N edge is missing at a $&period_ps ps clock"
  else
    if $?flipr*$?flipf = 0
      echo "retime measurement failed: no flip offsets for the margins"
    else
      let e0 = e1 - tk
      let su1 = $flipr - (cr - e1)
      let su0 = $flipf - (cf - e2)
      let ho0 = (cr - e0) - $flipr
      let ho1 = (cf - e1) - $flipf
      let setup = su1
      if su0 < setup
        let setup = su0
      end
      let hold = ho0
      if ho1 < hold
        let hold = ho1
      end
      let setup = setup*1e12
      let hold = hold*1e12
      set setup_margin{$tag} = "$&setup"
      set hold_margin{$tag} = "$&hold"
    end
  end
end
