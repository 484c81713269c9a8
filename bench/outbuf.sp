outbuf edges, duty cycle and power into the 30 fF clock tree at 4 and 5 GHz
.include "../spice/tap.sp"
.include "../spice/outbuf.sp"

* supplies
Vdd VDD 0 {vdd}
Vd4 VD4 0 {vdd}
Vd5 VD5 0 {vdd}

* ring phases: pulse, kit inverter, tap
V4 S4 0 pulse(0 {vdd} 20p 10p 10p 115p 250p)
V5 S5 0 pulse(0 {vdd} 20p 10p 10p 90p 200p)
Np4 R4 S4 VDD VDD pmos_rvt l=20n nfin=2
Nn4 R4 S4 0 0 nmos_rvt l=20n nfin=2
Np5 R5 S5 VDD VDD pmos_rvt l=20n nfin=2
Nn5 R5 S5 0 0 nmos_rvt l=20n nfin=2
Xt4 R4 IN4 VDD 0 tap
Xt5 R5 IN5 VDD 0 tap

* buffers and the clock tree
X4 IN4 OUT4 VD4 0 outbuf
X5 IN5 OUT5 VD5 0 outbuf
C4 OUT4 0 30f
C5 OUT5 0 30f

.options chgtol=1e-17

.control
set num_threads=1
tran 0.2p 3n 0 0.5p
let vsup = v(vdd)[0]
let lo = 0.1*vsup
let hi = 0.9*vsup
let half = 0.5*vsup

* edges, the slower of the two frequencies
meas tran r4 trig v(out4) val=$&lo rise=6 targ v(out4) val=$&hi rise=6
meas tran f4 trig v(out4) val=$&hi fall=6 targ v(out4) val=$&lo fall=6
meas tran r5 trig v(out5) val=$&lo rise=8 targ v(out5) val=$&hi rise=8
meas tran f5 trig v(out5) val=$&hi fall=8 targ v(out5) val=$&lo fall=8
let rise_ps = r4*1e12
if r5 > r4
  let rise_ps = r5*1e12
end
let fall_ps = f4*1e12
if f5 > f4
  let fall_ps = f5*1e12
end
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* duty cycle, the one farther from 50%
meas tran a4 when v(out4)=$&half rise=6
meas tran b4 when v(out4)=$&half fall=1 td=$&a4
meas tran c4 when v(out4)=$&half rise=7
meas tran a5 when v(out5)=$&half rise=8
meas tran b5 when v(out5)=$&half fall=1 td=$&a5
meas tran c5 when v(out5)=$&half rise=9
let d4 = 100*(b4 - a4)/(c4 - a4)
let d5 = 100*(b5 - a5)/(c5 - a5)
let duty_pct = d4
if abs(d5 - 50) > abs(d4 - 50)
  let duty_pct = d5
end
echo "duty_pct = $&duty_pct"

* input duty cycle, for the distortion of the chain
meas tran g5 when v(in5)=$&half rise=8
meas tran h5 when v(in5)=$&half fall=1 td=$&g5
meas tran k5 when v(in5)=$&half rise=9
let din = 100*(h5 - g5)/(k5 - g5)
let duty_shift_pct = d5 - din
echo "duty_shift_pct = $&duty_shift_pct"

* supply power over four periods
let t4a = a4 - 1n
meas tran i4 avg i(vd4) from=$&t4a to=$&a4
let outbuf_uw = -i4*vsup*1e6
echo "outbuf_uw = $&outbuf_uw"
let t5a = a5 - 0.8n
meas tran i5 avg i(vd5) from=$&t5a to=$&a5
let outbuf_5g_uw = -i5*vsup*1e6
echo "outbuf_5g_uw = $&outbuf_5g_uw"
.endc
.end
