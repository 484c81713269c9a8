* Bench drivers, static controls and loads of the whole-loop decks
* The deck sets tref, t_ramp, t_release, t_ref, t_enable, t_pump, ref_pulses,
* stop_level, preset_on, centre_on, pump_on and vctrl_ic.

* supplies: the loop alone on VDD, bench drivers on VDDB
Vdd VDD 0 pwl(0 0 {t_ramp} {vdd})
Vddb VDDB 0 pwl(0 0 {t_ramp} {vdd})

* reference from t_ref, ref_pulses periods, then held at stop_level from t_stop
* The hold source in series rises exactly while the last pulse falls, so a stop high
* leaves REFS flat at VDD. Both are plain sources: a behavioural min() gate here had a
* kink that stalled the fast corner.
.param t_stop={t_ref + (ref_pulses - 0.5)*tref}
Vrefs REFS REFH pulse(0 {vdd} {t_ref} 20p 20p {tref/2-20p} {tref} {ref_pulses})
Vrefh REFH 0 pwl(0 0 {t_stop} 0 {t_stop+20p} {stop_level*vdd})
Rrefs REFS REFSR 2k
Cwrefs REFSR 0 {wire_cap}
Xrd1 REFSR REFB VDDB 0 tap
Xrd2 REFB REF VDDB 0 tap

* START and the divider's CLR, high from power-up and released together at t_release
* The mux retimes the release onto the next REF rising edge.
Vstarts STARTS 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release+20p} 0)
Rstarts STARTS STARTSR 2k
Cwstarts STARTSR 0 {wire_cap}
Xtd1 STARTSR STARTB VDDB 0 tap
Xtd2 STARTB START VDDB 0 tap
Xcd1 STARTSR CLRB VDDB 0 tap
Xcd2 CLRB CLR VDDB 0 tap

* PFD reset and injection, released together at t_enable
Vrsts RSTS 0 pwl(0 0 {t_enable} 0 {t_enable+20p} {vdd})
Rrsts RSTS RSTSR 2k
Cwrsts RSTSR 0 {wire_cap}
Xsd1 RSTSR RSTSB VDDB 0 tap
Xsd2 RSTSB RSTB VDDB 0 tap
Xid1 RSTSR INJB VDDB 0 tap
Xid2 INJB INJ VDDB 0 tap

* pump enable at t_pump, as the logic raises it after the search
Vpens PENS 0 pwl(0 0 {t_pump} 0 {t_pump+20p} {pump_on*vdd})
Rpens PENS PENSR 2k
Cwpens PENSR 0 {wire_cap}
Xpd1 PENSR PENB VDDB 0 tap
Xpd2 PENB PUMP_EN VDDB 0 tap

* static controls, ramped with the supply
Vcentre CENTRE 0 pwl(0 0 {t_ramp} {centre_on*vdd})
Vpreset PRESET 0 pwl(0 0 {t_ramp} {preset_on*vdd})
Viren IREF_EN 0 pwl(0 0 {t_ramp} {vdd})
Vb5 B5 0 pwl(0 0 {t_ramp} {band5*vdd})
Vb4 B4 0 pwl(0 0 {t_ramp} {band4*vdd})
Vb3 B3 0 pwl(0 0 {t_ramp} {band3*vdd})
Vb2 B2 0 pwl(0 0 {t_ramp} {band2*vdd})
Vb1 B1 0 pwl(0 0 {t_ramp} {band1*vdd})
Vb0 B0 0 pwl(0 0 {t_ramp} {band0*vdd})
Vt5 TRIM5 0 pwl(0 0 {t_ramp} {trim5*vdd})
Vt4 TRIM4 0 pwl(0 0 {t_ramp} {trim4*vdd})
Vt3 TRIM3 0 pwl(0 0 {t_ramp} {trim3*vdd})
Vt2 TRIM2 0 pwl(0 0 {t_ramp} {trim2*vdd})
Vt1 TRIM1 0 pwl(0 0 {t_ramp} {trim1*vdd})
Vt0 TRIM0 0 pwl(0 0 {t_ramp} {trim0*vdd})
Vicp1 ICP1 0 pwl(0 0 {t_ramp} {icp1*vdd})
Vicp0 ICP0 0 pwl(0 0 {t_ramp} {icp0*vdd})
Vr1 RATIO1 0 0
Vr0 RATIO0 0 pwl(0 0 {t_ramp} {vdd})

* wire loads of the control nets
Cwcentre CENTRE 0 {wire_cap}
Cwpreset PRESET 0 {wire_cap}
Cwiren IREF_EN 0 {wire_cap}
Cwb5 B5 0 {wire_cap}
Cwb4 B4 0 {wire_cap}
Cwb3 B3 0 {wire_cap}
Cwb2 B2 0 {wire_cap}
Cwb1 B1 0 {wire_cap}
Cwb0 B0 0 {wire_cap}
Cwt5 TRIM5 0 {wire_cap}
Cwt4 TRIM4 0 {wire_cap}
Cwt3 TRIM3 0 {wire_cap}
Cwt2 TRIM2 0 {wire_cap}
Cwt1 TRIM1 0 {wire_cap}
Cwt0 TRIM0 0 {wire_cap}
Cwicp1 ICP1 0 {wire_cap}
Cwicp0 ICP0 0 {wire_cap}
Cwr1 RATIO1 0 {wire_cap}
Cwr0 RATIO0 0 {wire_cap}

* device under test and its loads
Xdut REF RSTB PRESET CENTRE PUMP_EN IREF_EN INJ START CLR B5 B4 B3 B2 B1 B0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 RATIO1 RATIO0
+ CKOUT DIVCK LEAD WIN VCTRL VDD 0 mdll
Cload CKOUT 0 30f
Xdivl DIVCK DIVCKL VDDB 0 tap
Xleadl LEAD LEADL VDDB 0 tap
Xwinl WIN WINL VDDB 0 tap

.ic v(vctrl)={vctrl_ic}

* rshunt lets the operating point converge at -40 C
* chgtol 1e-16 in the whole loop, at half the CPU of 1e-17; the loop absorbs its small frequency error
.options rshunt=1e10 chgtol=1e-16
