* Whole loop of the settling run: the behavioural delay line and divider (jurtick_ring
* through d_cosim), every other block on transistors
.subckt mdll_settle REF RSTB PRESET CENTRE PUMP_EN IREF_EN INJ START CLR B5 B4 B3 B2 B1 B0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 RATIO1 RATIO0
+ CKOUT DIVCK LEAD WIN VCTRL VDD VSS

* bias, PFD, pump and loop filter
Xiref IREF_EN IBN IBP VPRE VCEN VDD VSS iref
Xpfd REFG FBG RSTB UP UPB DN DNB LEAD WIN VDD VSS pfd
Xpump UP UPB DN DNB VCTRL IREP IBN IBP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 PUMP_EN VDD VSS pump
Xlpf VCTRL VPRE VCEN PRESET CENTRE VDD VSS lpf

* the delay line's bias, loaded by four stages held still in place of the ring's
* (mux stage 1 and stages 2 to 4), so VBN and VBP move as slowly as in the loop
Xbias VCTRL VBN VBP IREP VDD VSS dbias
Xs1 VDD VSS L1P L1N VBN VBP VDD VSS stage
Xs2 VDD VSS L2P L2N VBN VBP VDD VSS stage
Xs3 VDD VSS L3P L3N VBN VBP VDD VSS stage
Xs4 VDD VSS L4P L4N VBN VBP VDD VSS stage

* behavioural delay line and divider
Xring REF START INJ RATIO1 RATIO0 VCTRL REFG FBG DIVCK VDD VSS ring_behav

* the output buffer has no ring phase to follow here
Rck CKOUT VSS 1meg

* wire loads
Cw1 L1P VSS {wire_cap}
Cw2 L1N VSS {wire_cap}
Cw3 L2P VSS {wire_cap}
Cw4 L2N VSS {wire_cap}
Cw5 L3P VSS {wire_cap}
Cw6 L3N VSS {wire_cap}
Cw7 L4P VSS {wire_cap}
Cw8 L4N VSS {wire_cap}
.ends

* Behavioural delay line and divider: jurtick_ring through d_cosim, fitted at the corner
.subckt ring_behav REF START INJ RATIO1 RATIO0 VCTRL REFG FBG DIVCK VDD VSS
* VCTRL to the behavioural ring in steps of 50 uV, 14 bits
Bv13 VC13 VSS V = vdd*(floor(v(VCTRL)/0.4096) - 2*floor(v(VCTRL)/0.8192))
Bv12 VC12 VSS V = vdd*(floor(v(VCTRL)/0.2048) - 2*floor(v(VCTRL)/0.4096))
Bv11 VC11 VSS V = vdd*(floor(v(VCTRL)/0.1024) - 2*floor(v(VCTRL)/0.2048))
Bv10 VC10 VSS V = vdd*(floor(v(VCTRL)/0.0512) - 2*floor(v(VCTRL)/0.1024))
Bv9 VC9 VSS V = vdd*(floor(v(VCTRL)/0.0256) - 2*floor(v(VCTRL)/0.0512))
Bv8 VC8 VSS V = vdd*(floor(v(VCTRL)/0.0128) - 2*floor(v(VCTRL)/0.0256))
Bv7 VC7 VSS V = vdd*(floor(v(VCTRL)/0.0064) - 2*floor(v(VCTRL)/0.0128))
Bv6 VC6 VSS V = vdd*(floor(v(VCTRL)/0.0032) - 2*floor(v(VCTRL)/0.0064))
Bv5 VC5 VSS V = vdd*(floor(v(VCTRL)/0.0016) - 2*floor(v(VCTRL)/0.0032))
Bv4 VC4 VSS V = vdd*(floor(v(VCTRL)/0.0008) - 2*floor(v(VCTRL)/0.0016))
Bv3 VC3 VSS V = vdd*(floor(v(VCTRL)/0.0004) - 2*floor(v(VCTRL)/0.0008))
Bv2 VC2 VSS V = vdd*(floor(v(VCTRL)/0.0002) - 2*floor(v(VCTRL)/0.0004))
Bv1 VC1 VSS V = vdd*(floor(v(VCTRL)/0.0001) - 2*floor(v(VCTRL)/0.0002))
Bv0 VC0 VSS V = vdd*(floor(v(VCTRL)/5e-05) - 2*floor(v(VCTRL)/0.0001))

* d_cosim runs the model to the end of every accepted step, but after an input
* inside a step (a VCTRL bit, REF) it leaves it at the input until the next step.
* It can then learn of an edge up to two steps after the edge's time. It places
* the edge exactly while that is within its delay and puts it 1 ps after the
* step's end otherwise ("output scheduled with impossible delay"), so the delay is
* twice the settling run's 10 ps step cap. With 1 ps, FBG's falling edge 0.2 ps
* after a VCTRL bit moved by 2.1 ps at ss, and with 10 ps a fast VCTRL ripple lost
* an edge of REFG. Every edge of the model reaches the deck 20 ps after its time,
* REFG and FBG alike, so the compare is unchanged.
Ain [REF START INJ RATIO1 RATIO0 VC13 VC12 VC11 VC10 VC9 VC8 VC7 VC6 VC5 VC4 VC3 VC2 VC1 VC0]
+ [d_ref d_start d_inj d_r1 d_r0 d_v13 d_v12 d_v11 d_v10 d_v9 d_v8 d_v7 d_v6 d_v5 d_v4 d_v3 d_v2 d_v1 d_v0] ring_in
.model ring_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aring [d_ref d_start d_inj d_r1 d_r0 d_v13 d_v12 d_v11 d_v10 d_v9 d_v8 d_v7 d_v6 d_v5 d_v4 d_v3 d_v2 d_v1 d_v0]
+ [d_refg d_fbg d_divck] ring_model
.model ring_model d_cosim simulation="$ROOT/build/cosim/jurtick_ring.so" delay=20p irreversible=2
Aout [d_refg d_fbg d_divck] [REFGD FBGD DIVCK] ring_out
.model ring_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
Rrefg REFGD REFG 1k
Rfbg FBGD FBG 1k

Cw1 REFG VSS {wire_cap}
Cw2 FBG VSS {wire_cap}
.ends
