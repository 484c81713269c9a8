* Behavioural loop filter: C_f, the preset switch and the centring switch
.subckt lpf VCTRL VPRE VCEN PRESET CENTRE VDD VSS
Cf VCTRL VSS {500f*cap_scale}
Bsw VCTRL VPRE I = (V(PRESET)>vdd/2)*(V(VCTRL)-V(VPRE))/1k
Bcen VCTRL VCEN I = (V(CENTRE)>vdd/2)*(V(VCTRL)-V(VCEN))/1k
.ends
