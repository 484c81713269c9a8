* Control logic through d_cosim, with its bridges and bench clocks
* The deck sets t_roll, roll_pulses, t_por, t_pclk, tref, start_mode, ratio_code and
* the band and trim bits (preset.inc). The logic reads REF, DIVCK, LEAD and WIN, and
* its controls leave as levels on LPRESET, LCENTRE, LPUMP_EN, LIREF_EN, LINJ, LSTART,
* LCLR, LRSTB, LB5 to LB0, LT5 to LT0, LICP1, LICP0, LR1 and LR0, its status on
* STATE2 to STATE0, LOCKED, LOL, LOR and HANDED.

* bench clocks of the logic: the pre-roll clock, the register port's clock and POR
* The pre-roll clock's pulses end before the first REF edge that the start uses.
Vroll ROLL 0 pulse(0 {vdd} {t_roll} 2p 2p 8p 20p {roll_pulses})
Vpclk PCLK 0 pulse(0 {vdd} {t_pclk} 20p 20p {tref/8 - 20p} {tref/4})
Vpor POR 0 pwl(0 0 {t_por} 0 {t_por + 20p} {vdd})

* start mode, ratio, band and trim as levels
.param mode1={floor(start_mode/2)} mode0={start_mode - 2*floor(start_mode/2)}
.param ratio1={floor(ratio_code/2)} ratio0={ratio_code - 2*floor(ratio_code/2)}
Vmode1 MODE1 0 {mode1*vdd}
Vmode0 MODE0 0 {mode0*vdd}
Vsr1 SR1 0 {ratio1*vdd}
Vsr0 SR0 0 {ratio0*vdd}
Vsb5 SB5 0 {band5*vdd}
Vsb4 SB4 0 {band4*vdd}
Vsb3 SB3 0 {band3*vdd}
Vsb2 SB2 0 {band2*vdd}
Vsb1 SB1 0 {band1*vdd}
Vsb0 SB0 0 {band0*vdd}
Vst5 ST5 0 {trim5*vdd}
Vst4 ST4 0 {trim4*vdd}
Vst3 ST3 0 {trim3*vdd}
Vst2 ST2 0 {trim2*vdd}
Vst1 ST1 0 {trim1*vdd}
Vst0 ST0 0 {trim0*vdd}

* logic inputs, at mid-supply
* adc_bridge moves an edge by up to one time step. REF and DIVCK only clock the
* logic, whose outputs launch on REF falling and are retimed by the loop's own
* flops, so that is harmless here.
Ain [POR ROLL PCLK REF DIVCK LEAD WIN MODE1 MODE0 SR1 SR0 SB5 SB4 SB3 SB2 SB1 SB0 ST5 ST4 ST3 ST2 ST1 ST0]
+ [d_por d_roll d_pclk d_ref d_divck d_lead d_win d_mode1 d_mode0 d_sr1 d_sr0
+ d_sb5 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0] logic_in
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)

* the logic, with a flop's clock-to-output delay
Alogic [d_por d_roll d_pclk d_ref d_divck d_lead d_win d_mode1 d_mode0 d_sr1 d_sr0
+ d_sb5 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0]
+ [d_preset d_centre d_pump_en d_iref_en d_inj d_start d_clr d_rstb
+ d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_icp1 d_icp0 d_r1 d_r0
+ d_state2 d_state1 d_state0 d_locked d_lol d_lor d_handed] logic
.model logic d_cosim simulation="$ROOT/build/cosim/jurtick_cosim.so" delay=30p

* controls towards the loop: a bridge, a source resistance and two gates each
Aout [d_preset d_centre d_pump_en d_iref_en d_inj d_start d_clr d_rstb
+ d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_icp1 d_icp0 d_r1 d_r0]
+ [LPRESET LCENTRE LPUMP_EN LIREF_EN LINJ LSTART LCLR LRSTB
+ LB5 LB4 LB3 LB2 LB1 LB0 LT5 LT4 LT3 LT2 LT1 LT0 LICP1 LICP0 LR1 LR0] logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* the logic's status, read back over its register port, as levels for the measurement
Astatus [d_state2 d_state1 d_state0 d_locked d_lol d_lor d_handed]
+ [STATE2 STATE1 STATE0 LOCKED LOL LOR HANDED] logic_out

