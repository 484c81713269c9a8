dline band edges at both ends of the control range
.include "../spice/tap.sp"
.include "../spice/stage.sp"
.include "../spice/bank.sp"
.include "../spice/dbias.sp"
.include "../spice/mux.sp"
.include "../spice/dline.sp"

* supply
Vdd VDD 0 {vdd}

* control voltage, stepped from the bottom to the top of its range
.param vctrl_step=1n
Vctrl VCTRL 0 pwl(0 0.15 {vctrl_step} 0.15 {vctrl_step+10p} {vdd-0.15})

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

* reference held low, start pulse at power-up, wire loads on the bench nets
Vref REFV 0 {vdd}
Rrefs REFV REFS 2k
Nrefp REF REFS VDD VDD pmos_rvt l=20n nfin=2
Nrefn REF REFS 0 0 nmos_rvt l=20n nfin=2
Cwref REF 0 {wire_cap}
Vstart STARTV 0 pulse(0 {vdd} 30p 5p 5p 1 2)
Rstarts STARTV STARTS 2k
Nstp START STARTS VDD VDD pmos_rvt l=20n nfin=2
Nstn START STARTS 0 0 nmos_rvt l=20n nfin=2
Cwstart START 0 {wire_cap}

* pump bias branch at IREP
Virep IREP IREPD 0
Nirep1 IREPD IREPD VDD VDD pmos_rvt l=40n nfin=2
Nirep2 IREPD IREPD VDD VDD pmos_rvt l=40n nfin=2
Nirep3 IREPD IREPD VDD VDD pmos_rvt l=40n nfin=2
Nirep4 IREPD IREPD VDD VDD pmos_rvt l=40n nfin=2
Nirep5 IREPD IREPD VDD VDD pmos_rvt l=40n nfin=2

* device under test
XD REF SEL INJ START VCTRL B5 B4 B3 B2 B1 B0 IREP REFG FBG Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N VDD 0 dline

* next-stage loads
XL1 Q1P L1 VDD 0 tap
XL2 Q1N L2 VDD 0 tap
XL3 Q2P L3 VDD 0 tap
XL4 Q2N L4 VDD 0 tap
XL5 Q3P L5 VDD 0 tap
XL6 Q3N L6 VDD 0 tap
XL7 Q4P L7 VDD 0 tap
XL8 Q4N L8 VDD 0 tap
XL9 REFG L9 VDD 0 tap
XL10 FBG L10 VDD 0 tap

* The operating point needs gmin stepping, so the plain Newton pass is
* skipped. Held nets such as REF sit microvolts from a rail, where the
* default 1 uV voltage tolerance stalls the run at the START edge.
.options noopiter gminfactor=100 vntol=10u rshunt=1e10 chgtol=1e-17

.control
set num_threads=1

* IREP at the bottom, middle and top of the control range
let vd = @vdd[dc]
let half = vd/2
let vlow = 0.15
let vhigh = vd - 0.15
let vspan = (vhigh - vlow)/2
dc vctrl $&vlow $&vhigh $&vspan
let irep_low = -i(virep)[0]*1e6
let irep_mid = -i(virep)[1]*1e6
let irep_high = -i(virep)[2]*1e6
echo "irep_low_ua = $&irep_low"
echo "irep_mid_ua = $&irep_mid"
echo "irep_high_ua = $&irep_high"
destroy all

* every band at both ends
* One run a band: the second ring period after START falls is measured at
* the bottom of the control range, then VCTRL steps to the top and a
* period is measured from 1.2 periods after the step, by when the bias
* has settled. Run length and step size follow the period of the
* band before, and the band frequency falls with the code, so the guess
* always leaves room. The first band starts from a long guess in fine
* steps. Steps stay at 3 ps or less, because longer ones stall the kit
* models at the START edge and on held nets such as REF. Vectors that must
* outlive a run live in the const plot, and each run's figures leave its
* plot as text.
setplot const
let period = 250p
let fine_period = 100p
let code = 0
echo "vctrl_v $&vlow $&vhigh" > bands.txt
echo "code f_low_ghz f_high_ghz" >> bands.txt
save v(q1p)
while code < 64
  let step_time = 40p + 3.0*period
  let settle_time = step_time + 1.2*period
  let tstop = settle_time + 1.9*period
  let tmax = fine_period/40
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

  tran $&tmax $&tstop 0 $&tmax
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
  let fine_period = period
  let code = code + 1
end
.endc
.end
