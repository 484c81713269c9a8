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
set t_stop = 800p
repeat 9
  let drn = ($rpass + $rfail)/2
  let dfn = ($fpass + $ffail)/2
  set drs = $&drn
  set dfs = $&dfn
  alterparam dr=$drs
  alterparam df=$dfs
  reset
  tran 0.5p $t_stop 0 0.5p uic
  .include "measure/retime_capture.inc"
  if $rise_taken
    set rpass = $drs
  else
    set rfail = $drs
  end
  if $fall_taken
    set fpass = $dfs
  else
    set ffail = $dfs
  end
end
.include "measure/retime_flip.inc"

* 4 GHz, then 7.5 GHz
foreach period 250e-12 133.333e-12
  alterparam tck=$period
  reset
  let stop = 1e-9 + 48*$period
  set t_stop = "$&stop"
  tran 0.5p $t_stop 0 1p uic
  let tk = $period
  let tstart = 8*tk + 0.5e-9
  if tk > 200e-12
    set tag = ""
    .include "measure/retime_sel.inc"
    .include "measure/retime_power.inc"
  else
    set tag = "_fast"
    .include "measure/retime_sel.inc"
  end
end

* margins, the worse of the two frequencies
.include "measure/retime_margins.inc"
.endc
.end
