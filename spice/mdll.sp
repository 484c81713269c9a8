* Jurtick multiplying DLL, every analog block
.include "iref.sp"
.include "pfd.sp"
.include "pump.sp"
.include "lpf.sp"
.include "dline.sp"
.include "divider.sp"
.include "retime.sp"
.include "outbuf.sp"
.include "tap.sp"

.subckt mdll REF RSTB PRESET CENTRE PUMP_EN IREF_EN INJ START CLR B5 B4 B3 B2 B1 B0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 RATIO1 RATIO0
+ CKOUT DIVCK LEAD WIN VCTRL VDD VSS

* bias and pump
Xiref IREF_EN IBN IBP VPRE VCEN VDD VSS iref
Xpfd REFG FBG RSTB UP UPB DN DNB LEAD WIN VDD VSS pfd
Xpump UP UPB DN DNB VCTRL IREP IBN IBP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 PUMP_EN VDD VSS pump
Xlpf VCTRL VPRE VCEN PRESET CENTRE VDD VSS lpf

* ring with injection
Xdline REF SEL INJ START VCTRL B5 B4 B3 B2 B1 B0 IREP REFG FBG
+ Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N VDD VSS dline

* count and select
Xdiv Q3N CLR RATIO1 RATIO0 TC DIVCK VDD VSS divider
Xret TC Q2N CLR SEL VDD VSS retime

* output and dummy phase loads
* The four window phases (Q1P, Q1N, Q2P, Q2N) drive the mux's window gates, and Q2N
* the retime clock as well. Every other phase drives one two-fin inverter (Q4P the
* output buffer's), and Q2P one more as Q2N's retime inverter.
Xout Q4P CKOUT VDD VSS outbuf
Xd2p Q2P L2P VDD VSS tap
Xd3p Q3P L3P VDD VSS tap
Xd4n Q4N L4N VDD VSS tap
.ends
