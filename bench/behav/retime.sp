* Behavioural select enable: terminal count sampled on the falling edge of CK
.subckt retime D CK CLR Q VDD VSS
Bck CKIT VSS V = vdd - V(CK)
Ain [D CKIT CLR] [dd ckd clrd] vin
Aff dd ckd NULL clrd qd qbd dff
Aout [qd] [QT] vout
Rq QT Q 1k
Cq Q VSS 3f
.model vin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model vout dac_bridge(out_low=0 out_high={vdd} t_rise=3p t_fall=3p)
.model dff d_dff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 rise_delay=1e-12 fall_delay=1e-12)
.ends
