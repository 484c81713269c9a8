* Behavioural output buffer
.subckt outbuf IN OUT VDD VSS
Bo OT VSS V = (V(IN)>vdd/2)*vdd
Ro OT OUT 200
.ends
