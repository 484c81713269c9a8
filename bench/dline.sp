dline band edges at both ends of the control range
.include "../spice/tap.sp"
.include "../spice/stage.sp"
.include "../spice/bank.sp"
.include "../spice/dbias.sp"
.include "../spice/mux.sp"
.include "../spice/dline.sp"

* supply, ramped from 0 V, where the operating point is trivial: at ff it fails
* at full supply with the merged first stage; Vlevel gives the control block the level
Vdd VDD 0 pwl(0 0 100p {vdd})
Vlevel LEVEL 0 {vdd}
Cwlevel LEVEL 0 {wire_cap}

* control voltage, stepped from the bottom to the top of its range
.param vctrl_step=1n
* VCTRL starts at mid-range and reaches the bottom of its range long before the release
Vctrl VCTRL 0 pwl(0 {vdd/2} 10p {vdd/2} 20p 0.15 {vctrl_step} 0.15 {vctrl_step+10p} {vdd-0.15})

* band code
Vb5 B5 0 0
Vb4 B4 0 0
Vb3 B3 0 0
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0

* injection off
Vinj INJ 0 0
Vsel SEL 0 0

* start pulse at power-up, then one reference edge, which releases START in the mux.
* The release waits 1.5 ns for the bias at the bottom of the range: band 0 at tt read
* 6.18, 6.94 and 7.00 GHz with the release at 0.35, 1 and 2 ns. Injection is off,
* so REF stays high after that edge
Vref REFV 0 pwl(0 {vdd} 1.5n {vdd} 1.505n 0)
Rrefs REFV REFS 2k
Cwrefs REFS 0 {wire_cap}
Nrefp REF REFS VDD VDD pmos_rvt l=20n nfin=2
Nrefn REF REFS 0 0 nmos_rvt l=20n nfin=2
Cwref REF 0 {wire_cap}
Vstart STARTV 0 pulse(0 {vdd} 150p 5p 5p 1 2)
Rstarts STARTV STARTS 2k
Cwstarts STARTS 0 {wire_cap}
Nstp START STARTS VDD VDD pmos_rvt l=20n nfin=2
Nstn START STARTS 0 0 nmos_rvt l=20n nfin=2
Cwstart START 0 {wire_cap}

* pump bias branch at IREP
Virep IREP IREPD 0
Cwirep IREPD 0 {wire_cap}
Nirep1 IREPD IREPD VDD VDD pmos_rvt l=40n nfin=2
Nirep2 IREPD IREPD VDD VDD pmos_rvt l=40n nfin=2
Nirep3 IREPD IREPD VDD VDD pmos_rvt l=40n nfin=2
Nirep4 IREPD IREPD VDD VDD pmos_rvt l=40n nfin=2
Nirep5 IREPD IREPD VDD VDD pmos_rvt l=40n nfin=2

* device under test
XD REF SEL INJ START VCTRL B5 B4 B3 B2 B1 B0 IREP REFG FBG Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N VDD 0 dline

* next-stage loads, as in the top cell, where the mux takes Q1P and Q1N
XL3 Q2P L3 VDD 0 tap
XL4 Q2N L4 VDD 0 tap
XL5 Q3P L5 VDD 0 tap
XL6 Q3N L6 VDD 0 tap
XL7 Q4P L7 VDD 0 tap
XL8 Q4N L8 VDD 0 tap
XL9 REFG L9 VDD 0 tap
XL10 FBG L10 VDD 0 tap

* The operating point needs gmin stepping, so the plain Newton pass is
* skipped, and at -40 C it converges only with the 10 Gohm shunt on every
* node. chgtol sets the step from the charge on these sub-fF nodes.
.options noopiter gminfactor=100 rshunt=1e10 chgtol=1e-17

.control
set num_threads=1

* levels
let vd = @vlevel[dc]
let half = vd/2
let vlow = 0.15
let vhigh = vd - 0.15

* band edges, ends of the range and every band near 3 to 5 GHz
* One run a band: the second ring period after the release is measured at
* the bottom of the control range, then VCTRL steps to the top and a
* period is measured from 0.5 ns after the step, or 1.2 periods in slow
* bands. After the step the band period came within 0.05% of its settled
* value in 0.51 ns at ss, 0.45 ns at tt and 0.40 ns at ff, while 1.2
* periods left the fastest bands near 5 GHz 0.2 to 0.7% slow. The second
* period ends about 1.6 periods after the release, so the step comes at
* 2.0, which still clears it when the guess is a band step short. Step
* size and run length follow a guess of the period: the band before for a
* neighbouring code, a straight line between codes 0 and 63 after a jump,
* since the period is convex in the code, and 5.5 times band 0 for code
* 63, against 5.3 measured at ss. Steps stay at 3 ps or less even with
* chgtol set: at ff the slowest band still stopped with "Timestep too
* small" at REFS with 5 and 11 ps caps, and ran at 3 ps. Each run stops
* at the second rising edge after the settling time, and 1.9 periods past
* that time is only its limit.
* Codes 0 and 63 give the range. The walk then starts where the line
* puts 5 GHz at the bottom of the range and goes up until a band lies
* wholly below 3 GHz. If its first band already reaches 5 GHz, it also
* goes down until a band lies wholly above 5 GHz. The codes skipped lie
* outside the window, which bands.py checks on both sides of every gap.
* Vectors that must outlive a run live in the const plot, and each run's
* figures leave its plot as text.
setplot const
let f_top = 5.0
let f_bottom = 3.0
let period = 250p
let code = 0
let phase = 0
let start_code = 0
let period0 = 0
let period63 = 0
echo "vctrl_v $&vlow $&vhigh" > bands.txt
echo "code f_low_ghz f_high_ghz" >> bands.txt
save v(q1p)
while phase < 4
  let step_time = 1.54n + 2.0*period
  let settle_time = step_time + 0.5n
  if 1.2*period > 0.5n
    let settle_time = step_time + 1.2*period
  end
  let tstop = settle_time + 1.9*period
  * tstop goes through text as the tran line reads it, so that an ended
  * run's last time point equals it
  set stop_text = "$&tstop"
  let tstop = $stop_text
  let tmax = period/50
  if tmax > 3p
    let tmax = 3p
  end
  alterparam vctrl_step = $&step_time
  reset

  let rest = code
  foreach bit vb0 vb1 vb2 vb3 vb4 vb5
    let level = vd*(rest - 2*floor(rest/2))
    alter $bit $&level
    let rest = floor(rest/2)
  end

  * stop points at the settling time and the next two rising edges
  stop when time gt $&settle_time
  tran $&tmax $&tstop 0 $&tmax
  let edge = 0
  while edge < 4
    delete all
    if edge = 0 or edge = 2
      stop when v(q1p) lt $&half
    else
      stop when v(q1p) gt $&half
    end
    if time[length(time) - 1] < tstop
      resume
    end
    let edge = edge + 1
  end
  delete all

  meas tran t_low1 when v(q1p)=$&half rise=2
  meas tran t_low2 when v(q1p)=$&half rise=3
  meas tran t_high1 when v(q1p)=$&half rise=1 td=$&settle_time
  meas tran t_high2 when v(q1p)=$&half rise=2 td=$&settle_time
  let run_period = t_low2 - t_low1
  let low_ghz = 1e-9/run_period
  let high_ghz = 1e-9/(t_high2 - t_high1)
  set period_text = "$&run_period"
  set low_text = "$&low_ghz"
  set high_text = "$&high_ghz"
  if t_low2 > step_time
    echo "error: band $&code ran past the control step, longer runs needed"
    set low_text = "nan"
  end
  destroy all

  echo "$&code $low_text $high_text" >> bands.txt
  let period = $period_text
  let f_low = $low_text
  let f_high = $high_text

  * next code
  if phase = 0
    let period0 = period
    let code = 63
    let period = 5.5*period0
    let phase = 1
  else
    if phase = 1
      let period63 = period
      let start_code = floor(63*(1e-9/f_top - period0)/(period63 - period0))
      if start_code < 1
        let start_code = 1
      end
      let code = start_code
      let period = period0 + (period63 - period0)*code/63
      let phase = 2
    else
      if phase = 2
        if code = start_code
          let first_low = f_low
          let first_period = period
        end
        let walk_done = 0
        if f_high < f_bottom
          let walk_done = 1
        end
        if code = 62
          let walk_done = 1
        end
        if walk_done = 0
          let code = code + 1
        else
          let phase = 4
          if first_low <= f_top
            if start_code > 1
              let phase = 3
              let code = start_code - 1
              let period = first_period
            end
          end
        end
      else
        if f_low > f_top
          let phase = 4
        end
        if code = 1
          let phase = 4
        end
        let code = code - 1
      end
    end
  end
end
.endc
.end
