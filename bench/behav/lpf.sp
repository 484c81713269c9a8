* Behavioural loop filter: C_f and the preset switch
.subckt lpf VCTRL VPRE PRESET VDD VSS
Cf VCTRL VSS {500f*cap_scale}
Bsw VCTRL VPRE I = (V(PRESET)>vdd/2)*(V(VCTRL)-V(VPRE))/1k
.ends
