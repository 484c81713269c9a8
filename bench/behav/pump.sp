* Behavioural charge pump: matched currents, trim on the N side
.subckt pump UP UPB DN DNB VCTRL IREP IBN IBP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 EN VDD VSS
.param h={vdd/2} icp=20u
Bscale SCALE VSS V = (V(ICP1)>h) ? ((V(ICP0)>h) ? 2 : 1.4) : ((V(ICP0)>h) ? 1 : 0.7)
Btrim TRIMV VSS V = 1 + (32*(V(TRIM5)>h) + 16*(V(TRIM4)>h) + 8*(V(TRIM3)>h) + 4*(V(TRIM2)>h) + 2*(V(TRIM1)>h) + (V(TRIM0)>h) - 32)/100
Bcp VSS VCTRL I = (V(EN)>h)*icp*V(SCALE)*((V(UP)>h)*(V(VCTRL)<vdd-0.05) - V(TRIMV)*(V(DN)>h)*(V(VCTRL)>0.05))
Rirep VDD IREP 10k
Ribn VDD IBN 100k
Ribp IBP VSS 100k
.ends
