* parent of two pairs: instances only
.subckt twopair IN OUT VDD VSS
X1 IN MID VDD VSS pair
X2 MID OUT VDD VSS pair
.ends
