injection range against the ring's own edge at the bands nearest 3, 4 and 5 GHz
.include "../spice/tap.sp"
.include "../spice/stage.sp"
.include "../spice/bank.sp"
.include "../spice/dbias.sp"
.include "../spice/mux.sp"
.include "../spice/dline.sp"
.include "../spice/retime.sp"

* ring period estimate and reference edges: r0 releases the ring, r1 to r8 inject
.param tp=250p
.param r0=650p r1=100n r2=110n r3=120n r4=130n r5=140n r6=150n r7=160n r8=170n
.param f1=101n f2=111n f3=121n f4=131n f5=141n f6=151n f7=161n f8=171n

* supply and control voltage at mid-range
* The supply ramps from 0 V over 0.3 ns, where the operating point is trivial,
* because at ff the operating point with the supply up does not converge.
.param t0=500p
Vdd VDD 0 dc {vdd} pwl(0 0 300p {vdd})
Vctrl VCTRL 0 {vdd/2}

* band code, set from the control block
Vb5 B5 0 0
Vb4 B4 0 0
Vb3 B3 0 0
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0

* reference: one pulse at each edge, through the kit driver. Pulse k rises at rk and
* falls at fk, 0.45 of a ring period after the ring's own edge there, so that REF is
* low again before the next cycle's window opens, as it is in the loop, where
* the next window comes N cycles later.
Vref REFS 0 pwl(0 0 {r0} 0 {r0+20p} {vdd} {r0+0.55*tp} {vdd} {r0+0.55*tp+20p} 0
+ {r1} 0 {r1+20p} {vdd} {f1} {vdd} {f1+20p} 0 {r2} 0 {r2+20p} {vdd} {f2} {vdd} {f2+20p} 0
+ {r3} 0 {r3+20p} {vdd} {f3} {vdd} {f3+20p} 0 {r4} 0 {r4+20p} {vdd} {f4} {vdd} {f4+20p} 0
+ {r5} 0 {r5+20p} {vdd} {f5} {vdd} {f5+20p} 0 {r6} 0 {r6+20p} {vdd} {f6} {vdd} {f6+20p} 0
+ {r7} 0 {r7+20p} {vdd} {f7} {vdd} {f7+20p} 0 {r8} 0 {r8+20p} {vdd} {f8} {vdd} {f8+20p} 0)
Rrefs REFS REFR 2k
Xrd1 REFR REFB VDD 0 tap
Xrd2 REFB REF VDD 0 tap

* terminal count held high from the cycle before the first injection, so SEL stays high and
* the window opens every cycle
Vtc TCS 0 pwl(0 0 {r1-1.325*tp+60p} 0 {r1-1.325*tp+80p} {vdd})
Rtcs TCS TCR 2k
Xtd1 TCR TCB VDD 0 tap
Xtd2 TCB TC VDD 0 tap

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

* delay line and the retime flop that makes SEL, as in the top cell
XD REF SEL INJ START VCTRL B5 B4 B3 B2 B1 B0 IREP REFG FBG Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N VDD 0 dline
XR TC Q2N CLR SEL VDD 0 retime

* next-stage loads, as in the top cell (the mux takes Q1P, Q1N, Q2P and Q2N, the
* retime flop Q2N, and Q3N stands in for the divider's input)
XL2 Q2P L2 VDD 0 tap
XL3 Q3P L3 VDD 0 tap
XL4 Q3N L4 VDD 0 tap
XL5 Q4P L5 VDD 0 tap
XL6 Q4N L6 VDD 0 tap
XL7 REFG L7 VDD 0 tap
XL8 FBG L8 VDD 0 tap
Cw1 REFS 0 {wire_cap}
Cw2 REFR 0 {wire_cap}
Cw3 TCS 0 {wire_cap}
Cw4 TCR 0 {wire_cap}
Cw5 INJS 0 {wire_cap}
Cw6 INJR 0 {wire_cap}
Cw7 STARTS 0 {wire_cap}
Cw8 STARTR 0 {wire_cap}
Cw9 REFB 0 {wire_cap}
Cw10 TCB 0 {wire_cap}
Cw11 INJB 0 {wire_cap}
Cw12 STARTB 0 {wire_cap}

* Held nets sit microvolts from a rail, where the default 1 uV voltage tolerance stalls the run.
.options vntol=10u rshunt=1e10 chgtol=1e-17

.control
set num_threads=1
let vd = @vdd[dc]
let half = vd/2
let r0 = 650p
* edges are counted from 400 ps, after the supply ramp
let tz = 400p
save v(ref) v(xd.n4) v(xd.p1)

* Bands: the period of codes 16 and 40 gives a straight line in the code,
* which places the band nearest each target. The placed band then runs
* eleven cycles from a restart, which give the time of its own third edge
* and its mean period over the cycles that the injections use, start-up
* drift of the bias included.
setplot const
let targets = vector(3)
let targets[0] = 3.0
let targets[1] = 4.0
let targets[2] = 5.0
let bands = vector(3)
let periods = vector(3)
let code = 16
let guess = 450p
let firsts = vector(3)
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
  let tstop = r0 + 100p + (cycles + 0.5)*guess
  * steps of 3 ps at most: at ff the band runs stopped with "Timestep too small" with 4 ps, as the
  * delay-line bench's did with 5 ps
  let tmax = guess/50
  if tmax > 3p
    let tmax = 3p
  end
  tran $&tmax $&tstop 0 $&tmax
  meas tran ta when v(xd.n4)=$&half rise=2 td=$&tz
  meas tran tb when v(xd.n4)=$&half rise=4 td=$&tz
  let run_period = (tb - ta)/2
  set first_text = "0"
  if pass > 1
    meas tran tc when v(xd.n4)=$&half rise=3 td=$&tz
    meas tran td when v(xd.n4)=$&half rise=11 td=$&tz
    meas tran t_p0 when v(xd.p1)=$&half fall=1 td=$&tz
    meas tran t_p1 when v(xd.p1)=$&half fall=1 td=$&tc
    let run_period = (td - tc)/8
    let first = r0 + tc + (t_p1 - tc) - t_p0
    set first_text = "$&first"
  end
  set run_text = "$&run_period"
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
    let firsts[pass-2] = $first_text
  end
  if pass < 4
    if pass > 0
      let cycles = 11
      let code = floor((1e-9/targets[pass-1] - base)/slope + 0.5)
      if code < 0
        let code = 0
      end
      if code > 63
        let code = 63
      end
      let guess = base + slope*code
    end
  end
  let pass = pass + 1
end

* injection runs, two a band: a reference injection and seven offsets late,
* then the same early, one a ring cycle from the third
let late_side = vector(8)
let late_side[0] = -0.05
let late_side[1] = 0.08
let late_side[2] = 0.12
let late_side[3] = 0.15
let late_side[4] = 0.18
let late_side[5] = 0.21
let late_side[6] = 0.25
let late_side[7] = 0.30
let early_side = -late_side
let early_side[0] = -0.05
let k = 0
while k < 3
  let tk = periods[k]
  set tp_text = "$&tk"
  alterparam tp = $tp_text
  set band_text = "3g"
  set release_name = "release_3g_ps"
  if k = 1
    set band_text = "4g"
    set release_name = "release_4g_ps"
  end
  if k = 2
    set band_text = "5g"
    set release_name = "release_5g_ps"
  end
  let side = 0
  while side < 2
    let offsets = late_side
    set range_name = "late_$band_text"
    if side = 1
      let offsets = early_side
      set range_name = "early_$band_text"
    end

    * planned edges: the ring's own third edge, then a cycle on from where
    * the last injection should have put it, moved by the offset
    let t_edge = firsts[k]
    let j = 0
    while j < 8
      let t_fall = t_edge + 0.45*tk
      let t_edge = t_edge + offsets[j]*tk
      let name = j + 1
      set r_text = "$&t_edge"
      set f_text = "$&t_fall"
      set r_name = "$&name"
      alterparam r$r_name = $r_text
      alterparam f$r_name = $f_text
      let t_edge = t_edge + tk
      let j = j + 1
    end
    reset
    let rest = bands[k]
    foreach bit vb0 vb1 vb2 vb3 vb4 vb5
      let level = vd*(rest - 2*floor(rest/2))
      alter $bit $&level
      let rest = floor(rest/2)
    end
    let tstop = t_edge + 0.2*tk
    let tmax = tk/50
    if tmax > 3p
      let tmax = 3p
    end
    tran $&tmax $&tstop 0 $&tmax

    let t_end = tstop
    let band_code = bands[k]
    let period_ps = tk*1e12
    echo "band $&band_code side $&side period_ps $&period_ps"
    .include measure/inject_range.inc
    destroy all
    let side = side + 1
  end
  let k = k + 1
end

* band codes
let v0 = bands[0]
let v1 = bands[1]
let v2 = bands[2]
echo "band_3g = $&v0"
echo "band_4g = $&v1"
echo "band_5g = $&v2"
.endc
.end
