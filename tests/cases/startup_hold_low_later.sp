* Hold runs: the stop-low release 4.85 ns, the stop-high one 2.85 ns
* REF pulses at 0.2 ns, rises for the last time at 1.2 ns and falls at 3.2 ns, or stays high
.param trun={stop_level ? 3.9n : 6.0n} tring={stop_level ? 4.05n : 6.05n} tdiv={tring + 0.25n} tdivhigh=2n
Vref REF 0 pwl(0 0 0.195n 0 0.205n 0.7 0.495n 0.7 0.505n 0 1.195n 0 1.205n 0.7
+ 3.195n 0.7 3.205n {0.7*stop_level})
* DIVCK rises at tdiv and falls tdivhigh later
Vdiv DIVCK 0 pwl(0 0 {tdiv - 5p} 0 {tdiv + 5p} 0.7 {tdiv + tdivhigh - 5p} 0.7 {tdiv + tdivhigh + 5p} 0)
Xdut fake_mdll
.subckt fake_mdll
Xdline fake_dline
.ends
.subckt fake_dline
* first stage output: held high, falls at tring, then runs
Vp1 P1 0 pwl(0 0.7 {tring - 5p} 0.7 {tring + 5p} 0 {tring + 120p} 0 {tring + 130p} 0.7
+ {tring + 245p} 0.7 {tring + 255p} 0)
Xm fake_mux
.ends
.subckt fake_mux
Vrun RUN 0 pwl(0 0 {trun - 5p} 0 {trun + 5p} 0.7)
.ends
