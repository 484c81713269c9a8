* Behavioural delay line: four current-limited stages, injection mux, taps
.subckt dline REF SEL INJ START VCTRL B5 B4 B3 B2 B1 B0 IREP REFG FBG
+ Q1P Q1N Q2P Q2N Q3P Q3N Q4P Q4N VDD VSS
.param h={vdd/2} cs=10f i0=163u kc=0.0208
.func lg(x) {0.5*(1 + tanh((x - vdd/2)/0.02))}

* band code and stage drive
Bcode CODE VSS V = 32*(V(B5)>h) + 16*(V(B4)>h) + 8*(V(B3)>h) + 4*(V(B2)>h) + 2*(V(B1)>h) + (V(B0)>h)
Bdrive DRIVE VSS V = (0.5 + V(VCTRL)/vdd)/(1 + kc*V(CODE))
Birep IREP VSS I = 20u*V(DRIVE)

* injection window: SEL and INJ, open from the stage-1 tap's rise to the stage-2
* tap's fall, as in the mux
Bwin WIN VSS V = vdd*lg(V(SEL))*lg(V(INJ))*(1 - (1 - lg(V(Q1P)))*(1 - lg(V(Q2N))))

* mux: reference edge ORed with the ring input one stage late
Bbk RDT VSS V = vdd*lg(V(N4))
Rbk RDT RD 1k
Cbk RD VSS 50f
Bmux MPT VSS V = vdd*(1 - lg(V(START)))*(lg(V(WIN))*(1 - (1 - lg(V(REF)))*(1 - lg(V(RD)))) + (1 - lg(V(WIN)))*lg(V(N4)))
Rmp MPT MP 1k
Cmp MP VSS 5f
Bmuxn MNT VSS V = vdd - V(MPT)
Rmn MNT MN 1k
Cmn MN VSS 5f

* mux leg replicas
Brg RGT VSS V = vdd*lg(V(REF))
Rrg RGT REFG 1k
Crg REFG VSS 5f
Bfg FGT VSS V = vdd*lg(V(WIN))*lg(V(N4))
Rfg FGT FBG 1k
Cfg FBG VSS 5f

* stages
Bp1 VSS P1 I = i0*V(DRIVE)*tanh(((1 - lg(V(MP)))*vdd - V(P1))/0.05)
Cp1 P1 VSS {cs}
Rlp1 P1 VSS 1meg
Bn1 VSS N1 I = i0*V(DRIVE)*tanh(((1 - lg(V(MN)))*vdd - V(N1))/0.05)
Cn1 N1 VSS {cs}
Rln1 N1 VSS 1meg
Bp2 VSS P2 I = i0*V(DRIVE)*tanh(((1 - lg(V(P1)))*vdd - V(P2))/0.05)
Cp2 P2 VSS {cs}
Rlp2 P2 VSS 1meg
Bn2 VSS N2 I = i0*V(DRIVE)*tanh(((1 - lg(V(N1)))*vdd - V(N2))/0.05)
Cn2 N2 VSS {cs}
Rln2 N2 VSS 1meg
Bp3 VSS P3 I = i0*V(DRIVE)*tanh(((1 - lg(V(P2)))*vdd - V(P3))/0.05)
Cp3 P3 VSS {cs}
Rlp3 P3 VSS 1meg
Bn3 VSS N3 I = i0*V(DRIVE)*tanh(((1 - lg(V(N2)))*vdd - V(N3))/0.05)
Cn3 N3 VSS {cs}
Rln3 N3 VSS 1meg
Bp4 VSS P4 I = i0*V(DRIVE)*tanh(((1 - lg(V(P3)))*vdd - V(P4))/0.05)
Cp4 P4 VSS {cs}
Rlp4 P4 VSS 1meg
Bn4 VSS N4 I = i0*V(DRIVE)*tanh(((1 - lg(V(N3)))*vdd - V(N4))/0.05)
Cn4 N4 VSS {cs}
Rln4 N4 VSS 1meg

* taps, polarity kept
Bq1p Q1P VSS V = vdd*(1 - lg(V(N1)))
Bq1n Q1N VSS V = vdd*(1 - lg(V(P1)))
Bq2p Q2P VSS V = vdd*(1 - lg(V(N2)))
Bq2n Q2N VSS V = vdd*(1 - lg(V(P2)))
Bq3p Q3P VSS V = vdd*(1 - lg(V(N3)))
Bq3n Q3N VSS V = vdd*(1 - lg(V(P3)))
Bq4p Q4P VSS V = vdd*(1 - lg(V(N4)))
Bq4n Q4N VSS V = vdd*(1 - lg(V(P4)))
.ends
