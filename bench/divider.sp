divider count, terminal count width and power from 1.8 to 7.5 GHz
.include "../spice/tap.sp"
.include "../spice/divider.sp"

* supplies
Vdd VDD 0 {vdd}
Vdd16 VDD16 0 {vdd}
Vhi HI 0 {vdd}

* ring phases: pulse, kit inverter, tap
Vc12 S12 0 pulse(0 {vdd} 20p 10p 10p 115p 250p)
Vc16 S16 0 pulse(0 {vdd} 20p 10p 10p 115p 250p)
Vc20 S20 0 pulse(0 {vdd} 20p 10p 10p 115p 250p)
Vcf SF 0 pulse(0 {vdd} 20p 10p 10p 56.667p 133.333p)
Vcs SS 0 pulse(0 {vdd} 20p 10p 10p 267.778p 555.556p)
Xs12 S12 P12 VDD 0 tap
Xs16 S16 P16 VDD 0 tap
Xs20 S20 P20 VDD 0 tap
Xsf SF PF VDD 0 tap
Xss SS PS VDD 0 tap
Xk12 P12 CK12 VDD 0 tap
Xk16 P16 CK16 VDD 0 tap
Xk20 P20 CK20 VDD 0 tap
Xkf PF CKF VDD 0 tap
Xks PS CKS VDD 0 tap

* dividers at 4 GHz by 12, 16 and 20, and by 16 at 7.5 and 1.8 GHz
X12 CK12 0 0 TC12 DV12 VDD 0 divider
X16 CK16 0 HI TC16 DV16 VDD16 0 divider
X20 CK20 HI 0 TC20 DV20 VDD 0 divider
Xf CKF 0 HI TCF DVF VDD 0 divider
Xs CKS 0 HI TCS DVS VDD 0 divider

* next stages: a flop data input on TC, one inverter on DIVCK
Xt12 TC12 LT12 VDD 0 tap
Xt16 TC16 LT16 VDD 0 tap
Xt20 TC20 LT20 VDD 0 tap
Xtf TCF LTF VDD 0 tap
Xts TCS LTS VDD 0 tap
Xd12 DV12 LD12 VDD 0 tap
Xd16 DV16 LD16 VDD 0 tap
Xd20 DV20 LD20 VDD 0 tap
Xdf DVF LDF VDD 0 tap
Xds DVS LDS VDD 0 tap

* counters start in state 111, unused at every ratio
*.ic v(x12.xc1.qb)=0 v(x12.xc2.qb)=0 v(x12.xc3.qb)=0
*.ic v(x16.xc1.qb)=0 v(x16.xc2.qb)=0 v(x16.xc3.qb)=0
*.ic v(x20.xc1.qb)=0 v(x20.xc2.qb)=0 v(x20.xc3.qb)=0

.control
set num_threads=1
tran 0.5p 38n 0 1p uic
let half = v(vdd)[0]/2

* clock periods
meas tran tk1 when v(ck16)=$&half rise=10
meas tran tk2 when v(ck16)=$&half rise=30
let tck = (tk2 - tk1)/20
meas tran tf1 when v(ckf)=$&half rise=10
meas tran tf2 when v(ckf)=$&half rise=30
let tckf = (tf2 - tf1)/20
meas tran ts1 when v(cks)=$&half rise=10
meas tran ts2 when v(cks)=$&half rise=30
let tcks = (ts2 - ts1)/20

* cycles between divided clock edges, the period farther from the ratio
meas tran a2 when v(dv12)=$&half rise=2
meas tran a3 when v(dv12)=$&half rise=3
meas tran a4 when v(dv12)=$&half rise=4
let c1 = floor((a3 - a2)/tck + 0.5)
let c2 = floor((a4 - a3)/tck + 0.5)
let n12 = c1
if abs(c2 - 12) > abs(c1 - 12)
  let n12 = c2
end
if abs((a3 - a2)/tck - c1) > 0.1
  let n12 = (a3 - a2)/tck
end
echo "count12 = $&n12"

meas tran b2 when v(dv16)=$&half rise=2
meas tran b3 when v(dv16)=$&half rise=3
meas tran b4 when v(dv16)=$&half rise=4
let c1 = floor((b3 - b2)/tck + 0.5)
let c2 = floor((b4 - b3)/tck + 0.5)
let n16 = c1
if abs(c2 - 16) > abs(c1 - 16)
  let n16 = c2
end
if abs((b3 - b2)/tck - c1) > 0.1
  let n16 = (b3 - b2)/tck
end
echo "count16 = $&n16"

meas tran d2 when v(dv20)=$&half rise=2
meas tran d3 when v(dv20)=$&half rise=3
meas tran d4 when v(dv20)=$&half rise=4
let c1 = floor((d3 - d2)/tck + 0.5)
let c2 = floor((d4 - d3)/tck + 0.5)
let n20 = c1
if abs(c2 - 20) > abs(c1 - 20)
  let n20 = c2
end
if abs((d3 - d2)/tck - c1) > 0.1
  let n20 = (d3 - d2)/tck
end
echo "count20 = $&n20"

meas tran f2 when v(dvf)=$&half rise=2
meas tran f3 when v(dvf)=$&half rise=3
meas tran f4 when v(dvf)=$&half rise=4
let c1 = floor((f3 - f2)/tckf + 0.5)
let c2 = floor((f4 - f3)/tckf + 0.5)
let nf = c1
if abs(c2 - 16) > abs(c1 - 16)
  let nf = c2
end
if abs((f3 - f2)/tckf - c1) > 0.1
  let nf = (f3 - f2)/tckf
end
echo "count16_fast = $&nf"

meas tran s2 when v(dvs)=$&half rise=2
meas tran s3 when v(dvs)=$&half rise=3
meas tran s4 when v(dvs)=$&half rise=4
let c1 = floor((s3 - s2)/tcks + 0.5)
let c2 = floor((s4 - s3)/tcks + 0.5)
let ns = c1
if abs(c2 - 16) > abs(c1 - 16)
  let ns = c2
end
if abs((s3 - s2)/tcks - c1) > 0.1
  let ns = (s3 - s2)/tcks
end
echo "count16_slow = $&ns"

* terminal count width, the one farthest from one period
meas tran r12 when v(tc12)=$&half rise=2
meas tran e12 when v(tc12)=$&half fall=1 td=$&r12
meas tran r16 when v(tc16)=$&half rise=2
meas tran e16 when v(tc16)=$&half fall=1 td=$&r16
meas tran r20 when v(tc20)=$&half rise=2
meas tran e20 when v(tc20)=$&half fall=1 td=$&r20
let w12 = (e12 - r12)/tck
let w16 = (e16 - r16)/tck
let w20 = (e20 - r20)/tck
let width = w12
if abs(w16 - 1) > abs(width - 1)
  let width = w16
end
if abs(w20 - 1) > abs(width - 1)
  let width = w20
end
echo "tc_width_periods = $&width"

* terminal count period
meas tran r16b when v(tc16)=$&half rise=3
let tcp = floor((r16b - r16)/tck + 0.5)
echo "tc_period16 = $&tcp"

* clock to terminal count
let tdk = r16 - tck
meas tran k16 when v(ck16)=$&half rise=1 td=$&tdk
let ck_to_tc_ps = (r16 - k16)*1e12
echo "ck_to_tc_ps = $&ck_to_tc_ps"

* supply power at 4 GHz, ratio 16, over two divided periods
meas tran i16 avg i(vdd16) from=$&b2 to=$&b4
let divider_uw = -i16*v(vdd)[0]*1e6
echo "divider_uw = $&divider_uw"
.endc
.end
