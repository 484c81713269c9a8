retime select enable and flop margins on ring phases at 4 and 7.5 GHz
.include "../spice/tap.sp"
.include "../spice/divider.sp"
.include "../spice/retime.sp"

.param tck=250p dr=490p df=490p

* supplies and ratio 16
Vdd VDD 0 {vdd}
Vhi HI 0 {vdd}
Vrt VRT 0 {vdd}

* ring phases Q2P, Q3N and Q2N, a quarter, three eighths and three quarters of a period after the injected edge;
* the flop clocks on Q2N falling, with Q2P rising
V2p S2P 0 pulse(0 {vdd} {100p+tck/4} 10p 10p {tck/2-10p} {tck})
V3n S3N 0 pulse(0 {vdd} {100p+3*tck/8} 10p 10p {tck/2-10p} {tck})
V2n S2N 0 pulse(0 {vdd} {100p+3*tck/4} 10p 10p {tck/2-10p} {tck})
Np2p R2P S2P VDD VDD pmos_rvt l=20n nfin=2
Nn2p R2P S2P 0 0 nmos_rvt l=20n nfin=2
Np3n R3N S3N VDD VDD pmos_rvt l=20n nfin=2
Nn3n R3N S3N 0 0 nmos_rvt l=20n nfin=2
Np2n R2N S2N VDD VDD pmos_rvt l=20n nfin=2
Nn2n R2N S2N 0 0 nmos_rvt l=20n nfin=2
Xt2p R2P Q2P VDD 0 tap
Xt3n R3N Q3N VDD 0 tap
Xt2n R2N Q2N VDD 0 tap

* divider, retime and the mux's SEL loads (its enable NAND, SEL inverter and the
* replica's window gates, about 17 fins, as four two-fin inverters)
Xdiv Q3N 0 0 HI TC DV VDD 0 divider
Xdl DV DL VDD 0 tap
Xl2p Q2P L2P VDD 0 tap
Xrt TC Q2N 0 SEL VRT 0 retime
Xl1 SEL L1 VDD 0 tap
Xl2 SEL L2 VDD 0 tap
Xl3 SEL L3 VDD 0 tap
Xl4 SEL L4 VDD 0 tap

* flop characterisation: a data edge rising or falling near one falling clock edge
Vck SC 0 pulse(0 {vdd} 20p 10p 10p 115p 250p)
Vdr SDR 0 pulse(0 {vdd} {dr} 10p 10p 2n 4n)
Vdf SDF 0 pulse({vdd} 0 {df} 10p 10p 2n 4n)
Npc RC SC VDD VDD pmos_rvt l=20n nfin=2
Nnc RC SC 0 0 nmos_rvt l=20n nfin=2
Npr RDR SDR VDD VDD pmos_rvt l=20n nfin=2
Nnr RDR SDR 0 0 nmos_rvt l=20n nfin=2
Npf RDF SDF VDD VDD pmos_rvt l=20n nfin=2
Nnf RDF SDF 0 0 nmos_rvt l=20n nfin=2
Xtc RC CKC VDD 0 tap
Xtr RDR DR VDD 0 tap
Xtf RDF DF VDD 0 tap
Xcr DR CKC 0 QR VDD 0 retime
Xcf DF CKC 0 QF VDD 0 retime
Xlr QR LR VDD 0 tap
Xlf QF LF VDD 0 tap

.options chgtol=1e-17

.control
set num_threads=1

* The dynamic nodes of the TSPC flops float in one clock phase, so the operating point does not
* converge, and every run starts from uic.

* data offset at which the flop flips, by bisection on the third clock edge
set rpass = 550e-12
set rfail = 750e-12
set fpass = 550e-12
set ffail = 750e-12
set orpass = 0
set orfail = 0
set ofpass = 0
set offail = 0
repeat 9
  let drn = ($rpass + $rfail)/2
  let dfn = ($fpass + $ffail)/2
  set drs = $&drn
  set dfs = $&dfn
  alterparam dr=$drs
  alterparam df=$dfs
  reset
  tran 0.5p 800p 0 0.5p uic
  let half = v(vdd)[0]/2
  meas tran te when v(ckc)=$&half fall=3
  meas tran tr when v(dr)=$&half rise=1
  meas tran tf when v(df)=$&half fall=1
  let tq = te + 125e-12
  meas tran qr find v(qr) at=$&tq
  meas tran qf find v(qf) at=$&tq
  let orn = tr - te
  let ofn = tf - te
  if qr > half
    set rpass = $drs
    set orpass = $&orn
  else
    set rfail = $drs
    set orfail = $&orn
  end
  if qf < half
    set fpass = $dfs
    set ofpass = $&ofn
  else
    set ffail = $dfs
    set offail = $&ofn
  end
end
let flipr = ($orpass + $orfail)/2
let flipf = ($ofpass + $offail)/2
set flipr = $&flipr
set flipf = $&flipf
let flip_rise_ps = flipr*1e12
let flip_fall_ps = flipf*1e12
echo "flip_rise_ps = $&flip_rise_ps"
echo "flip_fall_ps = $&flip_fall_ps"

* 4 GHz, then 7.5 GHz
foreach period 250e-12 133.333e-12
  alterparam tck=$period
  reset
  let stop = 1e-9 + 48*$period
  tran 0.5p $&stop 0 1p uic
  let tk = $period
  let half = v(vdd)[0]/2
  let tstart = 8*tk + 0.5e-9

  * SEL, one ring cycle high each count, from a Q2N fall to the next; its
  * delay from the clock edge that sets it
  meas tran sr when v(sel)=$&half rise=1 td=$&tstart
  meas tran sf when v(sel)=$&half fall=1 td=$&sr
  meas tran sr2 when v(sel)=$&half rise=2 td=$&tstart
  let tw = sr - tk/2
  meas tran n2 when v(q2n)=$&half fall=1 td=$&tw
  let width = (sf - sr)*1e12
  let clk_to_sel = (sr - n2)*1e12
  let count = floor((sr2 - sr)/tk + 0.5)

  * terminal count against the Q2N falling edges around it
  let tw = sr - tk
  meas tran cr when v(tc)=$&half rise=1 td=$&tw
  meas tran cf when v(tc)=$&half fall=1 td=$&cr
  meas tran e1 when v(q2n)=$&half fall=1 td=$&cr
  meas tran e2 when v(q2n)=$&half fall=1 td=$&cf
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

  if tk > 200e-12
    echo "sel_width_ps = $&width"
    echo "clk_to_sel_ps = $&clk_to_sel"
    echo "sel_period_cycles = $&count"
    set su4 = $&setup
    set ho4 = $&hold
    meas tran irt avg i(vrt) from=$&sr to=$&sr2
    let retime_uw = -irt*v(vdd)[0]*1e6
    echo "retime_uw = $&retime_uw"
  else
    echo "sel_width_fast_ps = $&width"
    echo "clk_to_sel_fast_ps = $&clk_to_sel"
    echo "sel_period_fast_cycles = $&count"
    set su7 = $&setup
    set ho7 = $&hold
  end
end

* margins, the worse of the two frequencies
let retime_setup_ps = $su4
if $su7 < retime_setup_ps
  let retime_setup_ps = $su7
end
let retime_hold_ps = $ho4
if $ho7 < retime_hold_ps
  let retime_hold_ps = $ho7
end
echo "retime_setup_ps = $&retime_setup_ps"
echo "retime_hold_ps = $&retime_hold_ps"
.endc
.end
