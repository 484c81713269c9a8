* Delay line: injection gate in the first stage, three more stages, band banks, bias and phase taps
.subckt dline REF SEL INJ START VCTRL B5 B4 B3 B2 B1 B0 IREP REFG FBG Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N VDD VSS

* first stage with the injection gate, closed on stage 4 crossed, its window
* opened by the stage-1 taps and closed by the stage-2 taps
XM N4 P4 REF SEL INJ START Q1P Q1N Q2P Q2N P1 N1 REFG FBG VBN VBP VDD VSS mux

* bias
XB VCTRL VBN VBP IREP VDD VSS dbias

* ring
X2 P1 N1 P2 N2 VBN VBP VDD VSS stage
X3 P2 N2 P3 N3 VBN VBP VDD VSS stage
X4 P3 N3 P4 N4 VBN VBP VDD VSS stage

* band banks
XK1 P1 N1 B5 B4 B3 B2 B1 B0 VDD VSS bank
XK2 P2 N2 B5 B4 B3 B2 B1 B0 VDD VSS bank
XK3 P3 N3 B5 B4 B3 B2 B1 B0 VDD VSS bank
XK4 P4 N4 B5 B4 B3 B2 B1 B0 VDD VSS bank

* phase taps, the stage-1 ones fast on the edge that opens the injection window
XT1P N1 Q1P VDD VSS tap_rise
XT1N P1 Q1N VDD VSS tap_fall
XT2P N2 Q2P VDD VSS tap
XT2N P2 Q2N VDD VSS tap
XT3P N3 Q3P VDD VSS tap
XT3N P3 Q3N VDD VSS tap
XT4P N4 Q4P VDD VSS tap
XT4N P4 Q4N VDD VSS tap
.ends
