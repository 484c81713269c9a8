divider count, terminal count width and power from 1.8 to 7.5 GHz
.include "../spice/tap.sp"
.include "../spice/divider.sp"

.param tck=250p r1=0 r0=1

* supplies and ratio
Vdd VDD 0 {vdd}
Vdiv VDIV 0 {vdd}
Vr1 R1 0 {r1*vdd}
Vr0 R0 0 {r0*vdd}

* ring phase: pulse, tap, tap
Vck S 0 pulse(0 {vdd} 20p 10p 10p {tck/2-10p} {tck})
Xs S P VDD 0 tap
Xk P CK VDD 0 tap

* divider and its next stages: a flop data input on TC, one inverter on DIVCK
X1 CK 0 R1 R0 TC DV VDIV 0 divider
Xt TC LT VDD 0 tap
Xd DV LD VDD 0 tap

* counter starts in state 111, unused at every ratio
.ic v(x1.xc1.qb)=0 v(x1.xc2.qb)=0 v(x1.xc3.qb)=0

.options chgtol=1e-17

.control
set num_threads=1

* The dynamic nodes of the TSPC flops float in one clock phase, so the operating point does not
* converge, and every run starts from uic.

* 4 GHz by 16
set t_stop = 14.5n
tran 0.5p $t_stop 0 1p uic
let tk = 250e-12
let tstart = 8*tk + 0.5e-9
let ratio = 16
set count_name = count16
.include "measure/divider_count.inc"
.include "measure/divider_tc.inc"
.include "measure/divider_detail.inc"

* 4 GHz by 12
alterparam r0=0
destroy all
reset
set t_stop = 11.5n
tran 1p $t_stop 0 2p uic
let tk = 250e-12
let tstart = 8*tk + 0.5e-9
let ratio = 12
set count_name = count12
.include "measure/divider_count.inc"
.include "measure/divider_tc.inc"

* 4 GHz by 20
alterparam r1=1
destroy all
reset
set t_stop = 13.5n
tran 1p $t_stop 0 2p uic
let tk = 250e-12
let tstart = 8*tk + 0.5e-9
let ratio = 20
set count_name = count20
.include "measure/divider_count.inc"
.include "measure/divider_tc.inc"

* terminal count width
.include "measure/divider_width.inc"

* 7.5 GHz by 16
alterparam r1=0
alterparam r0=1
alterparam tck=133.333p
destroy all
reset
set t_stop = 8n
tran 1p $t_stop 0 1p uic
let tk = 133.333e-12
let tstart = 8*tk + 0.5e-9
let ratio = 16
set count_name = count16_fast
.include "measure/divider_count.inc"

* 1.8 GHz by 16
alterparam tck=555.556p
destroy all
reset
set t_stop = 31.5n
tran 2p $t_stop 0 4p uic
let tk = 555.556e-12
let tstart = 8*tk + 0.5e-9
let ratio = 16
set count_name = count16_slow
.include "measure/divider_count.inc"
.endc
.end
