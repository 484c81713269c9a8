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

* The model times its edges itself, so d_cosim adds the least delay that it allows.
* It moves an output that the model made inside a SPICE step to the step's end
* ("output scheduled with impossible delay"), by under a picosecond in the runs here.
* With a delay of 20 ps the runs stopped with "Timestep too small" after six compares.
* d_cosim advances the model only on an input change, so a tick edge comes every
* 10 ps from 150 ps before each REF source edge to 400 ps after it, over the window,
* the REF edge and FBG, and again around the REF falling edge, where the logic moves
* its outputs. Without the second burst d_cosim moved a ring edge by 2.3 ps at ff.
* The tick is kept to these bursts because its breakpoints set the run's CPU: a tick
* through the whole cycle tripled it.
Vtick TICK VSS pwl(
+ 0 0 10p 0 11p {vdd} 20p {vdd} 21p 0 30p 0 31p {vdd} 40p {vdd} 41p 0 50p 0 51p {vdd} 60p {vdd} 61p 0
+ 70p 0 71p {vdd} 80p {vdd} 81p 0 90p 0 91p {vdd} 100p {vdd} 101p 0 110p 0 111p {vdd} 120p {vdd}
+ 121p 0 130p 0 131p {vdd} 140p {vdd} 141p 0 150p 0 151p {vdd} 160p {vdd} 161p 0 170p 0 171p {vdd}
+ 180p {vdd} 181p 0 190p 0 191p {vdd} 200p {vdd} 201p 0 210p 0 211p {vdd} 220p {vdd} 221p 0 230p 0
+ 231p {vdd} 240p {vdd} 241p 0 250p 0 251p {vdd} 260p {vdd} 261p 0 270p 0 271p {vdd} 280p {vdd}
+ 281p 0 290p 0 291p {vdd} 300p {vdd} 301p 0 310p 0 311p {vdd} 320p {vdd} 321p 0 330p 0 331p {vdd}
+ 340p {vdd} 341p 0 350p 0 351p {vdd} 360p {vdd} 361p 0 370p 0 371p {vdd} 380p {vdd} 381p 0 390p 0
+ 391p {vdd} 400p {vdd} 401p 0 410p 0 411p {vdd} 420p {vdd} 421p 0 430p 0 431p {vdd} 440p {vdd}
+ 441p 0 450p 0 451p {vdd} 460p {vdd} 461p 0 470p 0 471p {vdd} 480p {vdd} 481p 0 490p 0 491p {vdd}
+ 500p {vdd} 501p 0 510p 0 511p {vdd} 520p {vdd} 521p 0 530p 0 531p {vdd} 540p {vdd} 541p 0 550p 0
+ 551p {vdd} 560p {vdd} 561p 0
+ 2060p 0 2061p {vdd} 2070p {vdd} 2071p 0 2080p 0 2081p {vdd} 2090p {vdd} 2091p 0 2100p 0 2101p {vdd} 2110p {vdd} 2111p 0 2120p 0 2121p {vdd} 2130p {vdd} 2131p 0
+ 2140p 0 2141p {vdd} 2150p {vdd} 2151p 0 2160p 0 2161p {vdd} 2170p {vdd} 2171p 0 2180p 0 2181p {vdd} 2190p {vdd} 2191p 0 2200p 0 2201p {vdd} 2210p {vdd} 2211p 0
+ 2220p 0 2221p {vdd} 2230p {vdd} 2231p 0 2240p 0 2241p {vdd} 2250p {vdd} 2251p 0 2260p 0 2261p {vdd} 2270p {vdd} 2271p 0 2280p 0 2281p {vdd} 2290p {vdd} 2291p 0
+ 2300p 0 2301p {vdd} 2310p {vdd} 2311p 0 2320p 0 2321p {vdd} 2330p {vdd} 2331p 0 2340p 0 2341p {vdd} 2350p {vdd} 2351p 0 2360p 0 2361p {vdd} 2370p {vdd} 2371p 0
+ 2380p 0 2381p {vdd} 2390p {vdd} 2391p 0 2400p 0 2401p {vdd} 2410p {vdd} 2411p 0 2420p 0 2421p {vdd} 2430p {vdd} 2431p 0 2440p 0 2441p {vdd} 2450p {vdd} 2451p 0
+ 2460p 0 2461p {vdd} 2470p {vdd} 2471p 0
+ {tref} 0) td={t_ref - 160p} r=0
Ain [REF START INJ RATIO1 RATIO0 VC13 VC12 VC11 VC10 VC9 VC8 VC7 VC6 VC5 VC4 VC3 VC2 VC1 VC0 TICK]
+ [d_ref d_start d_inj d_r1 d_r0 d_v13 d_v12 d_v11 d_v10 d_v9 d_v8 d_v7 d_v6 d_v5 d_v4 d_v3 d_v2 d_v1 d_v0 d_tick] ring_in
.model ring_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aring [d_ref d_start d_inj d_r1 d_r0 d_v13 d_v12 d_v11 d_v10 d_v9 d_v8 d_v7 d_v6 d_v5 d_v4 d_v3 d_v2 d_v1 d_v0 d_tick]
+ [d_refg d_fbg d_divck] ring_model
.model ring_model d_cosim simulation="$ROOT/build/cosim/jurtick_ring.so" delay=1p irreversible=2
Aout [d_refg d_fbg d_divck] [REFGD FBGD DIVCK] ring_out
.model ring_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
Rrefg REFGD REFG 1k
Rfbg FBGD FBG 1k

Cw1 REFG VSS {wire_cap}
Cw2 FBG VSS {wire_cap}
.ends
