Ring period of one band at four control voltages, and the injection window
* The script puts the corner's header, the cells, the delay line and this
* run's parameters (band, v1 to v4, vinj, t1 to t4, tstop, inject, tramp,
* tinj, thold, tfree) and the sources Vref and Vtc ahead of these lines.

* supply, ramped from 0 V over tramp: with the supply up, the operating point
* of the held ring with the window gates failed at ff (band 0, every gmin stepping)
Vdd VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* control voltage, levels v1 to v4 ending at t1 to t4, then vinj for the
* injection run until tstop. It starts at mid-range for 20 ps, because the
* operating point at 0.15 V and ff was not found.
Vctrl VCTRL 0 pwl(0 {vdd/2} 20p {vdd/2} 30p {v1} {t1} {v1} {t1+10p} {v2}
+ {t2} {v2} {t2+10p} {v3}
+ {t3} {v3} {t3+10p} {v4}
+ {t4} {v4} {t4+10p} {vinj})

* band code
.param b5 = {floor(band/32)}
.param b4 = {floor(band/16) - 2*floor(band/32)}
.param b3 = {floor(band/8) - 2*floor(band/16)}
.param b2 = {floor(band/4) - 2*floor(band/8)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b0 = {band - 2*floor(band/2)}
Vb5 B5 0 {b5*vdd}
Vb4 B4 0 {b4*vdd}
Vb3 B3 0 {b3*vdd}
Vb2 B2 0 {b2*vdd}
Vb1 B1 0 {b1*vdd}
Vb0 B0 0 {b0*vdd}

* injection off until the last level, then on with REF low, so the
* backup edge replaces the ring's edge inside the window
Vinj INJ 0 pwl(0 0 {tinj} 0 {tinj+10p} {inject*vdd})

* START held until 50 ps after the ramp, then released by the first REF
* pulse. The mux's start latch needs well over 30 ps to take START's fall
* before REF closes it. A second REF pulse, with the ring running and INJ
* still low, gives the REF leg's delay: on the releasing edge the held ring
* inputs of the REF leg replica made it about 30 ps longer at ss.
* After the injection level START holds the ring again from thold to tfree,
* and the next REF edge releases it, so the carry run's REF edges, one
* every other ring period at planned offsets, find the ring's due edge
* where the script placed them.
Vstart STARTV 0 pwl(0 0 {tramp+50p} 0 {tramp+55p} {vdd} {thold} {vdd} {thold+5p} 0
+ {tfree} 0 {tfree+5p} {vdd})
Rstarts STARTV STARTS 2k
Cwstarts STARTS 0 {wire_cap}
Nstp START STARTS VDD VDD pmos_rvt l=20n nfin=2
Nstn START STARTS 0 0 nmos_rvt l=20n nfin=2
Cwstart START 0 {wire_cap}
Rrefs REFV REFS 2k
Cwrefs REFS 0 {wire_cap}
Nrefp REF REFS VDD VDD pmos_rvt l=20n nfin=2
Nrefn REF REFS 0 0 nmos_rvt l=20n nfin=2
Cwref REF 0 {wire_cap}

* pump bias branch at IREP
Nirep1 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep2 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep3 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep4 IREP IREP VDD VDD pmos_rvt l=40n nfin=2
Nirep5 IREP IREP VDD VDD pmos_rvt l=40n nfin=2

* delay line, and the retime flop with its count held high until the carry
* run, so SEL stays high and the window opens around every ring edge once
* INJ is high. In the carry run the count is high for one ring period about
* every other ring edge, so SEL opens one window for each REF edge and the
* ring runs a free cycle between, as it runs N - 1 in the loop. The flop is
* cleared with START, as in the loop, because its floating nodes stop the
* operating point at ff.
XD REF SEL INJ START VCTRL B5 B4 B3 B2 B1 B0 IREP REFG FBG Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N VDD 0 dline
Xrt TC Q2N START SEL VDD 0 retime

* count drive, a 2 kOhm source and two kit inverters
Rtcs TCS TCR 2k
Cwtcs TCS 0 {wire_cap}
Cwtcr TCR 0 {wire_cap}
Xtd1 TCR TCB VDD 0 tap
Xtd2 TCB TC VDD 0 tap
Cwtcb TCB 0 {wire_cap}
Cwtc TC 0 {wire_cap}

* next-stage loads, as in the top cell: the divider on Q3N, the output
* buffer on Q4P and dummies on the other phases that the mux and the flop
* leave free
XL2 Q2P L2 VDD 0 tap
XL3 Q3P L3 VDD 0 tap
XL4 Q3N L4 VDD 0 tap
XL5 Q4P L5 VDD 0 tap
XL6 Q4N L6 VDD 0 tap
XL7 REFG L7 VDD 0 tap
XL8 FBG L8 VDD 0 tap

* The held ring and the mux's start latch have more than one operating
* point, and at ff the search for one fails on some bands. The script puts
* the gmin stepping and a starting guess ahead of these lines, and tries
* another way when the operating point still fails.
.options noopiter vntol=10u rshunt=1e10 chgtol=1e-17
.tran 3p {tstop} 0 3p
.save v(q1p) v(q1n) v(q2p) v(q2n) v(q3p) v(q3n) v(q4p) v(q4n) v(fbg) v(refg) v(ref)
+ v(xd.xm.seli) v(xd.xm.gp) v(xd.xm.gn)

.control
set num_threads=1
run
wrdata ring.txt v(q1p) v(q1n) v(q2p) v(q2n) v(q3p) v(q3n) v(q4p) v(q4n) v(fbg) v(refg) v(ref) v(xd.xm.seli) v(xd.xm.gp) v(xd.xm.gn)
.endc
.end
