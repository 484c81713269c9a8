* Supplies, reference path, the logic's drivers and input gates around a whole-loop deck
* The deck defines the reference source on node REFS and the device under test.

* supplies: the loop alone on VDD, bench drivers and the logic's buffers on VDDB
Vdd VDD 0 pwl(0 0 {t_ramp} {vdd})
Vddb VDDB 0 pwl(0 0 {t_ramp} {vdd})

* reference through a real source impedance and two gates
Rrefs REFS REFSR 2k
Cwrefs REFSR 0 {wire_cap}
Xrd1 REFSR REFB VDDB 0 tap
Xrd2 REFB REF VDDB 0 tap

* controls from the logic's bridges: a source resistance and two gates each
.subckt logic_driver IN OUT VDD VSS
R1 IN INR 2k
Cw1 INR VSS {wire_cap}
X1 INR MID VDD VSS tap
X2 MID OUT VDD VSS tap
.ends

Xdpreset LPRESET PRESET VDDB 0 logic_driver
Xdcentre LCENTRE CENTRE VDDB 0 logic_driver
Xdpump LPUMP_EN PUMP_EN VDDB 0 logic_driver
Xdiref LIREF_EN IREF_EN VDDB 0 logic_driver
Xdinj LINJ INJ VDDB 0 logic_driver
Xdstart LSTART START VDDB 0 logic_driver
Xdclr LCLR CLR VDDB 0 logic_driver
Xdrstb LRSTB RSTB VDDB 0 logic_driver
Xdb5 LB5 B5 VDDB 0 logic_driver
Xdb4 LB4 B4 VDDB 0 logic_driver
Xdb3 LB3 B3 VDDB 0 logic_driver
Xdb2 LB2 B2 VDDB 0 logic_driver
Xdb1 LB1 B1 VDDB 0 logic_driver
Xdb0 LB0 B0 VDDB 0 logic_driver
Xdt5 LT5 TRIM5 VDDB 0 logic_driver
Xdt4 LT4 TRIM4 VDDB 0 logic_driver
Xdt3 LT3 TRIM3 VDDB 0 logic_driver
Xdt2 LT2 TRIM2 VDDB 0 logic_driver
Xdt1 LT1 TRIM1 VDDB 0 logic_driver
Xdt0 LT0 TRIM0 VDDB 0 logic_driver
Xdicp1 LICP1 ICP1 VDDB 0 logic_driver
Xdicp0 LICP0 ICP0 VDDB 0 logic_driver
Xdr1 LR1 RATIO1 VDDB 0 logic_driver
Xdr0 LR0 RATIO0 VDDB 0 logic_driver

* the logic's input gates
Xrefl REF REFL VDDB 0 tap
Xdivl DIVCK DIVCKL VDDB 0 tap
Xleadl LEAD LEADL VDDB 0 tap
Xwinl WIN WINL VDDB 0 tap

* rshunt lets the operating point converge at -40 C
* chgtol 1e-16 in the whole loop, at half the CPU of 1e-17; the loop absorbs its small frequency error
.options rshunt=1e10 chgtol=1e-16
