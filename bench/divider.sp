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
tran 0.5p 14.5n 0 1p uic
let half = v(vdd)[0]/2
let tk = 250e-12
let tstart = 8*tk + 0.5e-9
meas tran b2 when v(dv)=$&half rise=1 td=$&tstart
meas tran b3 when v(dv)=$&half rise=2 td=$&tstart
meas tran b4 when v(dv)=$&half rise=3 td=$&tstart
let c1 = floor((b3 - b2)/tk + 0.5)
let c2 = floor((b4 - b3)/tk + 0.5)
let n = c1
if abs(c2 - 16) > abs(c1 - 16)
  let n = c2
end
if abs((b3 - b2)/tk - c1) > 0.1
  let n = (b3 - b2)/tk
end
echo "count16 = $&n"
meas tran ra when v(tc)=$&half rise=1 td=$&tstart
meas tran fa when v(tc)=$&half fall=1 td=$&ra
meas tran rb when v(tc)=$&half rise=1 td=$&fa
let w = (fa - ra)/tk
set w16 = $&w
let tcp = floor((rb - ra)/tk + 0.5)
echo "tc_period16 = $&tcp"
let tdk = ra - tk
meas tran k when v(ck)=$&half rise=1 td=$&tdk
let ck_to_tc_ps = (ra - k)*1e12
echo "ck_to_tc_ps = $&ck_to_tc_ps"
meas tran idiv avg i(vdiv) from=$&b2 to=$&b4
let divider_uw = -idiv*v(vdd)[0]*1e6
echo "divider_uw = $&divider_uw"

* 4 GHz by 12
alterparam r0=0
destroy all
reset
tran 1p 11.5n 0 2p uic
let half = v(vdd)[0]/2
let tk = 250e-12
let tstart = 8*tk + 0.5e-9
meas tran b2 when v(dv)=$&half rise=1 td=$&tstart
meas tran b3 when v(dv)=$&half rise=2 td=$&tstart
meas tran b4 when v(dv)=$&half rise=3 td=$&tstart
let c1 = floor((b3 - b2)/tk + 0.5)
let c2 = floor((b4 - b3)/tk + 0.5)
let n = c1
if abs(c2 - 12) > abs(c1 - 12)
  let n = c2
end
if abs((b3 - b2)/tk - c1) > 0.1
  let n = (b3 - b2)/tk
end
echo "count12 = $&n"
meas tran ra when v(tc)=$&half rise=1 td=$&tstart
meas tran fa when v(tc)=$&half fall=1 td=$&ra
let w = (fa - ra)/tk
set w12 = $&w

* 4 GHz by 20
alterparam r1=1
destroy all
reset
tran 1p 13.5n 0 2p uic
let half = v(vdd)[0]/2
let tk = 250e-12
let tstart = 8*tk + 0.5e-9
meas tran b2 when v(dv)=$&half rise=1 td=$&tstart
meas tran b3 when v(dv)=$&half rise=2 td=$&tstart
meas tran b4 when v(dv)=$&half rise=3 td=$&tstart
let c1 = floor((b3 - b2)/tk + 0.5)
let c2 = floor((b4 - b3)/tk + 0.5)
let n = c1
if abs(c2 - 20) > abs(c1 - 20)
  let n = c2
end
if abs((b3 - b2)/tk - c1) > 0.1
  let n = (b3 - b2)/tk
end
echo "count20 = $&n"
meas tran ra when v(tc)=$&half rise=1 td=$&tstart
meas tran fa when v(tc)=$&half fall=1 td=$&ra
let w = (fa - ra)/tk
set w20 = $&w

* terminal count width, the one farthest from one period
let width = $w16
if abs($w12 - 1) > abs(width - 1)
  let width = $w12
end
if abs($w20 - 1) > abs(width - 1)
  let width = $w20
end
echo "tc_width_periods = $&width"

* 7.5 GHz by 16
alterparam r1=0
alterparam r0=1
alterparam tck=133.333p
destroy all
reset
tran 1p 8n 0 1p uic
let half = v(vdd)[0]/2
let tk = 133.333e-12
let tstart = 8*tk + 0.5e-9
meas tran b2 when v(dv)=$&half rise=1 td=$&tstart
meas tran b3 when v(dv)=$&half rise=2 td=$&tstart
meas tran b4 when v(dv)=$&half rise=3 td=$&tstart
let c1 = floor((b3 - b2)/tk + 0.5)
let c2 = floor((b4 - b3)/tk + 0.5)
let n = c1
if abs(c2 - 16) > abs(c1 - 16)
  let n = c2
end
if abs((b3 - b2)/tk - c1) > 0.1
  let n = (b3 - b2)/tk
end
echo "count16_fast = $&n"

* 1.8 GHz by 16
alterparam tck=555.556p
destroy all
reset
tran 2p 31.5n 0 4p uic
let half = v(vdd)[0]/2
let tk = 555.556e-12
let tstart = 8*tk + 0.5e-9
meas tran b2 when v(dv)=$&half rise=1 td=$&tstart
meas tran b3 when v(dv)=$&half rise=2 td=$&tstart
meas tran b4 when v(dv)=$&half rise=3 td=$&tstart
let c1 = floor((b3 - b2)/tk + 0.5)
let c2 = floor((b4 - b3)/tk + 0.5)
let n = c1
if abs(c2 - 16) > abs(c1 - 16)
  let n = c2
end
if abs((b3 - b2)/tk - c1) > 0.1
  let n = (b3 - b2)/tk
end
echo "count16_slow = $&n"
.endc
.end
