injection mux leg skew that the loop cannot see
.include "../spice/tap.sp"
.include "../spice/stage.sp"
.include "../spice/bank.sp"
.include "../spice/dbias.sp"
.include "../spice/mux.sp"
.include "../spice/dline.sp"

* injection and window timing, set from the free-running ring
.param inj_level=0 sel_start=2.5n sel_width=100p ref_rise=2.5n

* supply
* The supply ramps from 0 V over 0.3 ns, where the operating point is trivial,
* because at ff the operating point with the supply up does not converge.
* The stimulus starts 0.5 ns later.
Vdd VDD 0 dc {vdd} pwl(0 0 300p {vdd})

* control voltage at mid-range, band nearest 4 GHz at tt (code 20)
Vctrl VCTRL 0 {vdd/2}
Vb5 B5 0 0
Vb4 B4 0 {vdd}
Vb3 B3 0 0
Vb2 B2 0 {vdd}
Vb1 B1 0 0
Vb0 B0 0 0

* injection enable, raised after the ring is held
Vinj INJ 0 pwl(0 0 540p 0 545p {inj_level})

* SEL (the retime flop's enable) and reference edges through kit inverters,
* wire loads on the bench nets too; the first reference edge releases the
* ring. SEL rises and falls outside the mux's window, which the ring's own
* taps open and close around the measured edge.
Vsel SELV 0 pulse({vdd} 0 {sel_start} 5p 5p {sel_width} 1)
Rsels SELV SELS 2k
Nselp SEL SELS VDD VDD pmos_rvt l=20n nfin=2
Nseln SEL SELS 0 0 nmos_rvt l=20n nfin=2
Cwsel SEL 0 {wire_cap}
Vref REFV 0 pwl(0 {vdd} 600p {vdd} 605p 0 800p 0 805p {vdd} {ref_rise} {vdd} {ref_rise+5p} 0)
Rrefs REFV REFS 2k
Nrefp REF REFS VDD VDD pmos_rvt l=20n nfin=2
Nrefn REF REFS 0 0 nmos_rvt l=20n nfin=2
Cwref REF 0 {wire_cap}

* start pulse at power-up
Vstart STARTV 0 pulse(0 {vdd} 530p 5p 5p 1 2)
Rstarts STARTV STARTS 2k
Nstp START STARTS VDD VDD pmos_rvt l=20n nfin=2
Nstn START STARTS 0 0 nmos_rvt l=20n nfin=2
Cwstart START 0 {wire_cap}

* pump bias branch at IREP
Nirep1 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep2 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep3 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep4 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep5 IREP IREP VDD VDD pmos_rvt l=40n nfin=2

* device under test
XD REF SEL INJ START VCTRL B5 B4 B3 B2 B1 B0 IREP REFG FBG Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N VDD 0 dline

* next-stage loads, as in the top cell: one inverter on every phase beside
* the mux's window gates (on Q2N for the retime flop's clock, on Q4P for the
* output buffer)
XL3 Q2P L3 VDD 0 tap
XL4 Q2N L4 VDD 0 tap
XL5 Q3P L5 VDD 0 tap
XL6 Q3N L6 VDD 0 tap
XL7 Q4P L7 VDD 0 tap
XL8 Q4N L8 VDD 0 tap
XL9 REFG L9 VDD 0 tap
XL10 FBG L10 VDD 0 tap

* Held nets such as REF sit microvolts from a rail, where the default 1 uV
* voltage tolerance stalls the run at the START edge.
.options vntol=10u rshunt=1e10 chgtol=1e-17

.control
set num_threads=1
save v(xd.n4) v(xd.p1) v(xd.n1) v(xd.p2) v(xd.p4) v(ref) v(refg) v(fbg) v(sel) v(vdd)
set t_stop = 2.5n

* free-running ring: period and the fourth RINGP rising edge, which set the
* window and the reference edge of the next runs
tran 1p $t_stop 0 1p
.include "measure/muxskew_period.inc"
if $muxskew_ok
  let sel_start = t_edge4 - 0.55*period - 5p
  let sel_width = 0.85*period
  let ref_rise = t_edge4 - 5p
  set sel_start_text = "$&sel_start"
  set sel_width_text = "$&sel_width"
  set ref_rise_text = "$&ref_rise"

  * injection off: ring leg and its replica, and the lag of the reference
  * driver, taken out of the reference edge below
  alterparam sel_start = $sel_start_text
  alterparam sel_width = $sel_width_text
  alterparam ref_rise = $ref_rise_text
  alterparam inj_level = 0
  reset
  tran 1p $t_stop 0 1p
  .include "measure/muxskew_ring.inc"
end
if $muxskew_ok
  let ref_rise = $ref_rise_text - (t_ref - t_ring)
  set ref_rise_text = "$&ref_rise"

  * injection on: reference leg and its replica
  alterparam inj_level = $vdd_text
  alterparam ref_rise = $ref_rise_text
  reset
  tran 1p $t_stop 0 1p
  .include "measure/muxskew_skew.inc"
end
.endc
.end
