SEL margins and the first select after a restart at N = 12, 16 and 20
.include "../spice/tap.sp"
.include "../spice/stage.sp"
.include "../spice/bank.sp"
.include "../spice/dbias.sp"
.include "../spice/mux.sp"
.include "../spice/dline.sp"
.include "../spice/divider.sp"
.include "../spice/retime.sp"

* reference edges: r0 releases the ring, r1 lands on the ring's own edge N cycles later
.param r0=650p r1=100n rw=2n

* supply and control voltage at mid-range
* The supply ramps from 0 V over 0.3 ns, where the operating point is trivial,
* because at ff the operating point with the supply up does not converge.
.param t0=500p
Vdd VDD 0 dc {vdd} pwl(0 0 300p {vdd})
Vctrl VCTRL 0 {vdd/2}

* band code and ratio, set from the control block
Vb5 B5 0 0
Vb4 B4 0 0
Vb3 B3 0 0
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0
Vr1 RATIO1 0 0
Vr0 RATIO0 0 0

* reference through the kit driver
Vref REFS 0 pwl(0 0 {r0} 0 {r0+20p} {vdd} {r0+rw} {vdd} {r0+rw+20p} 0 {r1} 0 {r1+20p} {vdd})
Rrefs REFS REFR 2k
Xrd1 REFR REFB VDD 0 tap
Xrd2 REFB REF VDD 0 tap

* injection on from t0 + 15 ps; START and CLR held until t0, the ring released
* on the first reference edge
Vinjs INJS 0 pwl(0 0 {t0+10p} 0 {t0+15p} {vdd})
Rinjs INJS INJR 2k
Xid1 INJR INJB VDD 0 tap
Xid2 INJB INJ VDD 0 tap
Vstart STARTS 0 pwl(0 {vdd} {t0} {vdd} {t0+20p} 0)
Rstarts STARTS STARTR 2k
Xsd1 STARTR STARTB VDD 0 tap
Xsd2 STARTB START VDD 0 tap
Xcd2 STARTB CLR VDD 0 tap

* pump bias branch at IREP
Nirep1 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep2 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep3 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep4 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep5 IREP IREP VDD VDD pmos_rvt l=40n nfin=2

* delay line, divider and retime flop wired as in the top cell
XD REF SEL INJ START VCTRL B5 B4 B3 B2 B1 B0 IREP REFG FBG Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N VDD 0 dline
Xdiv Q3N CLR RATIO1 RATIO0 TC DIVCK VDD 0 divider
Xret TC Q2N CLR SEL VDD 0 retime

* next-stage loads, as in the top cell
XL3 Q3P L3 VDD 0 tap
XL10 Q2P L10 VDD 0 tap
XL4 Q4P L4 VDD 0 tap
XL5 Q4N L5 VDD 0 tap
XL6 REFG L6 VDD 0 tap
XL7 FBG L7 VDD 0 tap
XL9 DIVCK L9 VDD 0 tap
Cw1 REFS 0 {wire_cap}
Cw2 REFR 0 {wire_cap}
Cw3 INJS 0 {wire_cap}
Cw4 INJR 0 {wire_cap}
Cw5 STARTS 0 {wire_cap}
Cw6 STARTR 0 {wire_cap}
Cw7 REFB 0 {wire_cap}
Cw8 INJB 0 {wire_cap}
Cw9 STARTB 0 {wire_cap}

* Held nets sit microvolts from a rail, where the default 1 uV voltage tolerance stalls the run.
.options vntol=10u rshunt=1e10 chgtol=1e-17

.control
set num_threads=1
let vd = @vdd[dc]
let half = vd/2
let r0 = 650p
* edges are counted from 400 ps, after the supply ramp
let tz = 400p
save v(ref) v(xd.xm.seli) v(tc) v(xd.n4) v(xd.p1)

* Bands: the period of codes 16 and 40 gives a straight line in the code,
* which places the band for each ratio. The placed band then runs N cycles
* from a restart without a second reference edge, which gives the time of
* the ring's own edge N cycles on, start-up drift of the bias included.
setplot const
let ratios = vector(3)
let ratios[0] = 12
let ratios[1] = 16
let ratios[2] = 20
let bands = vector(3)
let periods = vector(3)
let places = vector(3)
let code = 16
let guess = 450p
let slope = 0
let base = 0
let pass = 0
let cycles = 4
while pass < 5
  reset
  let rest = code
  foreach bit vb0 vb1 vb2 vb3 vb4 vb5
    let level = vd*(rest - 2*floor(rest/2))
    alter $bit $&level
    let rest = floor(rest/2)
  end
  alter vr1 = 0
  alter vr0 = 0
  if cycles = 16
    alter vr0 = $&vd
  end
  if cycles = 20
    alter vr1 = $&vd
  end
  let tstop = r0 + 100p + (cycles + 0.5)*guess
  let tmax = guess/50
  if tmax > 4p
    let tmax = 4p
  end
  tran $&tmax $&tstop 0 $&tmax
  meas tran ta when v(xd.n4)=$&half rise=2 td=$&tz
  meas tran tb when v(xd.n4)=$&half rise=4 td=$&tz
  let run_period = (tb - ta)/2
  set run_text = "$&run_period"
  set place_text = "0"
  if pass > 1
    meas tran t_ref0 when v(ref)=$&half rise=1 td=$&tz
    meas tran t_p0 when v(xd.p1)=$&half fall=1 td=$&tz
    meas tran t_n1 when v(xd.n4)=$&half rise=1 td=$&tz
    meas tran t_p1 when v(xd.p1)=$&half fall=1 td=$&t_n1
    meas tran t_own when v(xd.n4)=$&half rise=$&cycles td=$&tz
    let place = r0 + t_own + (t_p1 - t_n1) - t_p0
    set place_text = "$&place"
  end
  destroy all
  let period = $run_text
  if pass = 0
    let base = period
    let code = 40
    let guess = 2*period
  end
  if pass = 1
    let slope = (period - base)/24
    let base = base - 16*slope
  end
  if pass > 1
    let bands[pass-2] = code
    let periods[pass-2] = period
    let places[pass-2] = $place_text
  end
  if pass < 4
    if pass > 0
      let code = floor((4e-9/ratios[pass-1] - base)/slope + 0.5)
      if code < 0
        let code = 0
      end
      if code > 63
        let code = 63
      end
      let guess = base + slope*code
      let cycles = ratios[pass-1]
    end
  end
  let pass = pass + 1
end

* one restart a ratio: the ring released on the first reference edge with
* the divider and the retime flop cleared, and the second reference edge
* placed on the ring's own edge N cycles later, so that its injected edge
* would land where the ring's own one does if the release matched injection
let k = 0
while k < 3
  let tk = periods[k]
  let ratio = ratios[k]
  let t_next = places[k]
  let width = ratio*tk/2
  set r_text = "$&t_next"
  set w_text = "$&width"
  alterparam r1 = $r_text
  alterparam rw = $w_text
  reset
  let rest = bands[k]
  foreach bit vb0 vb1 vb2 vb3 vb4 vb5
    let level = vd*(rest - 2*floor(rest/2))
    alter $bit $&level
    let rest = floor(rest/2)
  end
  alter vr1 = 0
  alter vr0 = 0
  if k = 1
    alter vr0 = $&vd
  end
  if k = 2
    alter vr1 = $&vd
  end
  let tstop = t_next + 1.2*tk
  let tmax = tk/50
  if tmax > 4p
    let tmax = 4p
  end
  tran $&tmax $&tstop 0 $&tmax

  let t_end = tstop
  .include measure/select_window.inc
  destroy all
  let k = k + 1
end

* band codes
let v0 = bands[0]
let v1 = bands[1]
let v2 = bands[2]
echo "band_12 = $&v0"
echo "band_16 = $&v1"
echo "band_20 = $&v2"
.endc
.end
