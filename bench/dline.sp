dline band edges at both ends of the control range
.include "../spice/tap.sp"
.include "../spice/stage.sp"
.include "../spice/bank.sp"
.include "../spice/dbias.sp"
.include "../spice/mux.sp"
.include "../spice/dline.sp"

* supply
Vdd VDD 0 {vdd}

* control voltage and band code
Vctrl VCTRL 0 0.15
Vb5 B5 0 0
Vb4 B4 0 0
Vb3 B3 0 0
Vb2 B2 0 0
Vb1 B1 0 0
Vb0 B0 0 0

* injection off
Vinj INJ 0 0
Vsel SEL 0 0

* reference held low, start pulse at power-up
Vref REFS 0 {vdd}
Nrefp REF REFS VDD VDD pmos_rvt l=20n nfin=2
Nrefn REF REFS 0 0 nmos_rvt l=20n nfin=2
Vstart STARTS 0 pulse(0 {vdd} 30p 5p 5p 1 2)
Nstp START STARTS VDD VDD pmos_rvt l=20n nfin=2
Nstn START STARTS 0 0 nmos_rvt l=20n nfin=2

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

.options klu

.control
set num_threads=1

* supply and IREP at the bottom, middle and top of the control range
op
let vd = v(vdd)
let irep = -i(virep)*1e6
set vd_text = "$&vd"
set irep_low = "$&irep"
let vmid = $vd_text/2
alter vctrl $&vmid
op
let irep = -i(virep)*1e6
set irep_mid = "$&irep"
let vhigh = $vd_text - 0.15
alter vctrl $&vhigh
op
let irep = -i(virep)*1e6
set irep_high = "$&irep"
destroy all
echo "irep_low_ua = $irep_low"
echo "irep_mid_ua = $irep_mid"
echo "irep_high_ua = $irep_high"

* every band at both ends
* Vectors that must outlive a run live in the const plot, and each run's
* figures leave its plot as text. A run lasts 3.3 periods of the band
* before, in steps of a fortieth of that period. The second ring period
* after START falls is measured, which is settled within 0.2%.
setplot const
let vd = $vd_text
let half = vd/2
let vlow = 0.15
let vhigh = vd - 0.15
let period = 200p
let code = 0
echo "vctrl_v $&vlow $&vhigh" > bands.txt
echo "code f_low_ghz f_high_ghz" >> bands.txt
save v(q1p)
while code < 64
  let rest = code
  foreach bit vb0 vb1 vb2 vb3 vb4 vb5
    let level = vd*(rest - 2*floor(rest/2))
    alter $bit $&level
    let rest = floor(rest/2)
  end
  let tstop = 40p + 3.3*period
  let tmax = period/40

  alter vctrl $&vlow
  tran $&tmax $&tstop 0 $&tmax
  meas tran t_first when v(q1p)=$&half rise=2
  meas tran t_last when v(q1p)=$&half rise=3
  let run_period = t_last - t_first
  let run_ghz = 1e-9/run_period
  set period_text = "$&run_period"
  set low_text = "$&run_ghz"
  destroy all

  alter vctrl $&vhigh
  tran $&tmax $&tstop 0 $&tmax
  meas tran t_first when v(q1p)=$&half rise=2
  meas tran t_last when v(q1p)=$&half rise=3
  let run_ghz = 1e-9/(t_last - t_first)
  set high_text = "$&run_ghz"
  destroy all

  echo "$&code $low_text $high_text" >> bands.txt
  let period = $period_text
  let code = code + 1
end
.endc
.end
