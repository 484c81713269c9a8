* Behavioural divider by 12, 16 or 20
.subckt divider CK CLR RATIO1 RATIO0 TC DIVCK VDD VSS
* CLR is not modelled: d_fdiv has no clear, so the count starts where the model's state left it
.param h={vdd/2}
Ack [CK] [ckd] vin
Atc12 ckd tc12 div12
Atc16 ckd tc16 div16
Atc20 ckd tc20 div20
Adv12 ckd dv12 half12
Adv16 ckd dv16 half16
Adv20 ckd dv20 half20
Aout [tc12 tc16 tc20 dv12 dv16 dv20] [t12 t16 t20 d12 d16 d20] vout
Btc TC VSS V = (V(RATIO1)>h) ? V(t20) : ((V(RATIO0)>h) ? V(t16) : V(t12))
Bdv DIVCK VSS V = (V(RATIO1)>h) ? V(d20) : ((V(RATIO0)>h) ? V(d16) : V(d12))
.model vin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model vout dac_bridge(out_low=0 out_high={vdd} t_rise=3p t_fall=3p)
.model div12 d_fdiv(div_factor=12 high_cycles=1 rise_delay=15e-12 fall_delay=15e-12)
.model div16 d_fdiv(div_factor=16 high_cycles=1 rise_delay=15e-12 fall_delay=15e-12)
.model div20 d_fdiv(div_factor=20 high_cycles=1 rise_delay=15e-12 fall_delay=15e-12)
.model half12 d_fdiv(div_factor=12 high_cycles=6 rise_delay=15e-12 fall_delay=15e-12)
.model half16 d_fdiv(div_factor=16 high_cycles=8 rise_delay=15e-12 fall_delay=15e-12)
.model half20 d_fdiv(div_factor=20 high_cycles=10 rise_delay=15e-12 fall_delay=15e-12)
.ends
