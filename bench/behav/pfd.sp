* Behavioural tri-state PFD with reset delay
.subckt pfd REFG FBG RSTB UP UPB DN DNB LEAD WIN VDD VSS
Ain [REFG FBG RSTB] [rg fg rb] vin
Aone one hi
Aup one rg NULL rst upd upbd dff
Adn one fg NULL rst dnd dnbd dff
Aboth [upd dnd] both and30
Aclr rb clr inv
Arst [both clr] rst or
Aout [upd upbd dnd dnbd] [UP UPB DN DNB] vout
Blead LEAD VSS V = 0
Bwin WIN VSS V = 0
.model vin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model vout dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.model hi d_pullup
.model dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and30 d_and(rise_delay=30e-12 fall_delay=30e-12)
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model or d_or(rise_delay=1e-12 fall_delay=1e-12)
.ends
