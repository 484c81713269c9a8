* Behavioural tap
.subckt tap IN OUT VDD VSS
Bt TT VSS V = (V(IN)<vdd/2)*vdd
Rt TT OUT 1k
Ct OUT VSS 2f
.ends
