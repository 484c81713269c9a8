* Injection multiplexer merged into the ring's first stage
.subckt mux RINGP RINGN REF SEL INJ START PHOP PHON PHCP PHCN INP INN REFG FBG VBN VBP VDD VSS

* injection enable
XEG SEL INJ ENB VDD VSS mux_nand2
XEI ENB EN VDD VSS mux_inv

* Injection window from the ring's own taps. It opens when the opening tap PHOP
* rises, three stage delays before the ring's due edge at RINGP (the stage-1 tap,
* which rises once stage 1 has passed the ring's other edge), and closes when the
* closing tap PHCN falls, two stage delays after the due edge (the stage-2 tap),
* so it follows the ring at every band and corner. It must not open before stage 1
* has passed the other edge: opened on the stage-4 tap, a stage earlier, it cut
* that edge short while REF was high, and with REF stuck high the ring stopped.
* SELI = EN (PHOP + PHCN), and SELIB = ENB + PHON PHCP is its exact complement.
* Every device that the opening edge passes, from the stage-1 taps to the drivers,
* is slvt, and those of the closing edge stay rvt. With rvt throughout, the
* window opened only 29 ps before the ring's edge at ss on the band for 5 GHz,
* where the reference edge reaches the mux inputs about 28 ps ahead of the ring's.
XWO PHOP PHCN EN WB VDD VSS mux_oai21
XWI WB SELI VDD VSS mux_inv8_up
XWA PHON PHCP ENB W VDD VSS mux_aoi21
XWJ W SELIB VDD VSS mux_inv8_down

* The ring leg replica has a window of its own, the same taps gated by SEL alone,
* so FBG carries the ring's edge inside the window with INJ low too (band search
* and holdover), and the first stage's window nets carry only the first stage.
XSB SEL SELB VDD VSS mux_inv
XFW PHOP PHCN SEL FWB VDD VSS mux_oai21s
XFA PHON PHCP SELB FW VDD VSS mux_aoi21s
XWF FWB SELF VDD VSS mux_inv4_up
XWG FW SELFB VDD VSS mux_inv4_down

* reference split, gated by INJ
XSR INJ REF VSS REFP REFN VDD VSS mux_split

* start flop: START latched while REF is low, released on the REF rising edge
* through the same gate chain as the reference split, so the ring's first edge
* lands where an injected edge would
XL1 START REF LB CKB VDD VSS mux_latch
XL2 LB L VDD VSS mux_inv
XL3 L LB VDD VSS mux_keep
XL4 START L ARM VDD VSS mux_nor2
XL5 ARM REF RUN STUCK RUN RUNB VDD VSS mux_release

* REF activity timer. STUCK sets RUN whatever START is once REF has held one
* level past the timer's limit, because with REF lost the logic that would
* drop START has stopped too. It takes REF from the latch's clock inverter, so
* REF carries no more load than before and its edges keep their timing.
XL6 CKB STUCK VDD VSS mux_timer
Cwl1 STUCK VSS {wire_cap}
Cwl2 CKB VSS {wire_cap}

* backup edge, a skewed starved delay of about one and a half stages at 4 GHz on each ring input:
* slow on the edge that injection replaces, fast on the other, so it is low
* again long before the next select window
XDP1 RINGP DPA VBN VBP VDD VSS mux_slowfall
XDP2 DPA RDLY VDD VSS mux_inv4
XDN1 RINGN DNA VBN VBP VDD VSS mux_slowrise
XDN2 DNA RDLYB VDD VSS mux_inv4

* first stage with the injection gate
XC RINGP RINGN REFP REFN RDLY RDLYB SELI SELIB RUN RUNB INP INN VBN VBP VDD VSS mux_core

* reference leg replica: reference always passed, ring leg off; its ring
* inputs follow the ring, whose edge meets the reference edge in lock
XGS VDD REF VSS GP GN VDD VSS mux_split
XG RINGP RINGN GP GN VSS VDD VDD VSS VDD VSS GOP GON VBN VBP VDD VSS mux_core
XGL1 GOP VDD VSS mux_load
XGL2 GON VDD VSS mux_load
XGO GOP REFG VDD VSS mux_inv
XGD GON GD VDD VSS mux_inv

* ring leg replica: ring edge passed inside the window only, on the window's
* own nets, with its enables set then as the first stage's are while the ring passes
XF RINGP RINGN VSS VDD VSS VDD SELFB SELF VDD VSS FOP FON VBN VBP VDD VSS mux_core
XFL1 FOP VDD VSS mux_load
XFL2 FON VDD VSS mux_load
XFO FOP FBG VDD VSS mux_inv
Cft FOP VDD {0.3f*cap_scale}   $ skew trim: the ring leg replica ran 1.6 to 1.8 ps ahead of the reference leg replica at every corner; tied to VDD, where the ff operating point converges
XFD FON FD VDD VSS mux_inv

* wire loads
Cw1 SELIB VSS {wire_cap}
Cw2 SELI VSS {wire_cap}
Cw3 ENB VSS {wire_cap}
Cw4 REFP VSS {wire_cap}
Cw5 REFN VSS {wire_cap}
Cw6 LB VSS {wire_cap}
Cw7 L VSS {wire_cap}
Cw8 ARM VSS {wire_cap}
Cw9 RUN VSS {wire_cap}
Cw10 RUNB VSS {wire_cap}
Cw11 DPA VSS {wire_cap}
Cw12 RDLY VSS {wire_cap}
Cw13 DNA VSS {wire_cap}
Cw14 RDLYB VSS {wire_cap}
Cw15 GP VSS {wire_cap}
Cw16 GN VSS {wire_cap}
Cw17 REFG VSS {wire_cap}
Cw18 GD VSS {wire_cap}
Cw19 FBG VSS {wire_cap}
Cw20 FD VSS {wire_cap}
Cw21 EN VSS {wire_cap}
Cw22 WB VSS {wire_cap}
Cw23 W VSS {wire_cap}
Cw24 SELF VSS {wire_cap}
Cw25 SELFB VSS {wire_cap}
Cw26 SELB VSS {wire_cap}
Cw27 FWB VSS {wire_cap}
Cw28 FW VSS {wire_cap}
.ends

* Stage with an injection gate, both halves. Each half has an unstarved and a
* starved share as in the stage. SELI is the injection window and SELIB its
* complement. OP falls on RP (SELIB + DP) + SELI REFP, and ON is its dual on
* the complement inputs. While SELI is high the pull-up of OP is one branch
* through SELIB, DP and REFP, and not RP, so the reference edge meets the same
* load whether the ring's own edge has come or not. The case that branch
* leaves out (RP low with DP high) lasts only the backup's fast reset and
* falls outside the window. Enables sit next to the output and signals next to the
* rail. RUN low cuts the P half's pull-down and forces OP high, RUNB the same
* for the N half.
.subckt mux_core RP RN REFP REFN DP DN SELI SELIB RUN RUNB OP ON VBN VBP VDD VSS
Xpu OP RP REFP DP SELI SELIB RUN VDD VSS VSS VDD VSS mux_half_p
Xps OP RP REFP DP SELI SELIB RUN SPP SNR SNF VDD VSS mux_half_p
Xnu ON RN REFN DN SELI SELIB RUNB VDD VDD VSS VDD VSS mux_half_n
Xns ON RN REFN DN SELI SELIB RUNB SPR SPF SNN VDD VSS mux_half_n

* starving sources as in the stage, the switching legs on sources of their own
* The ring's edge would otherwise dump the charge of its disabled leg's middle
* node into the reference leg's source in the middle of an injected edge.
Nbp SPP VBP VDD VDD pmos_rvt l=40n nfin=24
Nbnr SNR VBN VSS VSS nmos_rvt l=40n nfin=24
Nbnf SNF VBN VSS VSS nmos_rvt l=40n nfin=24
Nbpr SPR VBP VDD VDD pmos_rvt l=40n nfin=24
Nbpf SPF VBP VDD VDD pmos_rvt l=40n nfin=24
Nbn SNN VBN VSS VSS nmos_rvt l=40n nfin=24

* hold while the ring is stopped
Nfp OP RUN VDD VDD pmos_rvt l=20n nfin=2
Nfn ON RUNB VSS VSS nmos_rvt l=20n nfin=2

* weak cross-coupled pair
Nxp1 ON OP VDD VDD pmos_rvt l=40n nfin=1
Nxn1 ON OP VSS VSS nmos_rvt l=40n nfin=1
Nxp2 OP ON VDD VDD pmos_rvt l=40n nfin=1
Nxn2 OP ON VSS VSS nmos_rvt l=40n nfin=1

* wire loads
Cw1 OP VSS {wire_cap}
Cw2 ON VSS {wire_cap}
Cw3 SPP VSS {wire_cap}
Cw4 SNR VSS {wire_cap}
Cw5 SNF VSS {wire_cap}
Cw6 SPR VSS {wire_cap}
Cw7 SPF VSS {wire_cap}
Cw8 SNN VSS {wire_cap}
.ends

* P half share: HEAD is its pull-up rail, FOOTR and FOOTF the rails of its
* ring and reference legs
.subckt mux_half_p OP RP REFP DP SELI SELIB RUN HEAD FOOTR FOOTF VDD VSS
Nre1 OP SELIB YR VSS nmos_rvt l=20n nfin=4
Nre2 OP DP YR VSS nmos_rvt l=20n nfin=4
Nrs YR RP FR VSS nmos_rvt l=20n nfin=4
Nrun1 FR RUN FOOTR VSS nmos_rvt l=20n nfin=8
Nfe1 OP SELI YF VSS nmos_rvt l=20n nfin=4
Nfe2 OP VSS YF VSS nmos_rvt l=20n nfin=4   $ idle, loads YF as YR is loaded
Nfs YF REFP FF VSS nmos_rvt l=20n nfin=4
Nrun2 FF RUN FOOTF VSS nmos_rvt l=20n nfin=8
Npr OP RP M1 VDD pmos_rvt l=20n nfin=4
Npe M1 SELI HEAD VDD pmos_rvt l=20n nfin=4
Npi OP SELIB M2 VDD pmos_rvt l=20n nfin=6
Npd M2 DP M3 VDD pmos_rvt l=20n nfin=6
Npf M3 REFP HEAD VDD pmos_rvt l=20n nfin=6
Cw1 YR VSS {wire_cap}
Cw2 YF VSS {wire_cap}
Cw3 FR VSS {wire_cap}
Cw7 FF VSS {wire_cap}
Cw4 M1 VSS {wire_cap}
Cw5 M2 VSS {wire_cap}
Cw6 M3 VSS {wire_cap}
.ends

* N half share, the dual of the P half
.subckt mux_half_n ON RN REFN DN SELI SELIB RUNB HEADR HEADF FOOT VDD VSS
Npe1 ON SELI YR VDD pmos_rvt l=20n nfin=4
Npe2 ON DN YR VDD pmos_rvt l=20n nfin=4
Nprs YR RN HR VDD pmos_rvt l=20n nfin=4
Nrun1 HR RUNB HEADR VDD pmos_rvt l=20n nfin=8
Npf1 ON SELIB YF VDD pmos_rvt l=20n nfin=4
Npf2 ON VDD YF VDD pmos_rvt l=20n nfin=4   $ idle, loads YF as YR is loaded
Npfs YF REFN HF VDD pmos_rvt l=20n nfin=4
Nrun2 HF RUNB HEADF VDD pmos_rvt l=20n nfin=8
Nnr ON RN M1 VSS nmos_rvt l=20n nfin=4
Nne M1 SELIB FOOT VSS nmos_rvt l=20n nfin=4
Nni ON SELI M2 VSS nmos_rvt l=20n nfin=6
Nnd M2 DN M3 VSS nmos_rvt l=20n nfin=6
Nnf M3 REFN FOOT VSS nmos_rvt l=20n nfin=6
Cw1 YR VSS {wire_cap}
Cw2 YF VSS {wire_cap}
Cw3 HR VSS {wire_cap}
Cw7 HF VSS {wire_cap}
Cw4 M1 VSS {wire_cap}
Cw5 M2 VSS {wire_cap}
Cw6 M3 VSS {wire_cap}
.ends

* Split into true and complement outputs, Y = !(A (B + C)). The complement
* passes a transmission gate that stands in for the true side's inverter,
* and a weak cross-coupled pair pulls the two crossings together.
.subckt mux_split A B C OT OC VDD VSS
Npa Y A VDD VDD pmos_rvt l=20n nfin=2
Npb Y B U VDD pmos_rvt l=20n nfin=3
Npc U C VDD VDD pmos_rvt l=20n nfin=3
Nnb Y B S VSS nmos_rvt l=20n nfin=8   $ Y and, through the gate, OC carry the reference edge
Nnc Y C S VSS nmos_rvt l=20n nfin=8
Nna S A VSS VSS nmos_rvt l=20n nfin=8
Npi OT Y VDD VDD pmos_rvt l=20n nfin=8
Nni OT Y VSS VSS nmos_rvt l=20n nfin=8
Npt OC VSS Y VDD pmos_rvt l=20n nfin=8
Nnt OC VDD Y VSS nmos_rvt l=20n nfin=8
Nxp1 OC OT VDD VDD pmos_rvt l=40n nfin=1
Nxn1 OC OT VSS VSS nmos_rvt l=40n nfin=1
Nxp2 OT OC VDD VDD pmos_rvt l=40n nfin=1
Nxn2 OT OC VSS VSS nmos_rvt l=40n nfin=1
Cw1 Y VSS {wire_cap}
Cw2 U VSS {wire_cap}
Cw3 S VSS {wire_cap}
.ends

* Clocked inverter, transparent while CK is low; CKB also feeds the REF timer
.subckt mux_latch D CK Q CKB VDD VSS
Npk CKB CK VDD VDD pmos_rvt l=20n nfin=1
Nnk CKB CK VSS VSS nmos_rvt l=20n nfin=1
Npd U D VDD VDD pmos_rvt l=20n nfin=2
Npc Q CK U VDD pmos_rvt l=20n nfin=2
Nnc Q CKB S VSS nmos_rvt l=20n nfin=2
Nnd S D VSS VSS nmos_rvt l=20n nfin=2
Cw2 U VSS {wire_cap}
Cw3 S VSS {wire_cap}
.ends

* mux gates
.subckt mux_inv A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=2
Nn Y A VSS VSS nmos_rvt l=20n nfin=2
.ends

* Window drivers: SELI and SELIB each reach eight gates of four or six fins in the
* first stage's four shares. The device that opens the window is slvt, because
* the opening must beat three stage delays at ss on the fast bands, and the one
* that closes it stays rvt, so the closing keeps its timing.
.subckt mux_inv8_up A Y VDD VSS
Np Y A VDD VDD pmos_slvt l=20n nfin=8
Nn Y A VSS VSS nmos_rvt l=20n nfin=8
.ends

.subckt mux_inv8_down A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=8
Nn Y A VSS VSS nmos_slvt l=20n nfin=8
.ends

.subckt mux_inv4 A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=6
Nn Y A VSS VSS nmos_rvt l=20n nfin=6
.ends

* replica window drivers, opening device slvt as in the first stage's drivers
.subckt mux_inv4_up A Y VDD VSS
Np Y A VDD VDD pmos_slvt l=20n nfin=6
Nn Y A VSS VSS nmos_rvt l=20n nfin=6
.ends

.subckt mux_inv4_down A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=6
Nn Y A VSS VSS nmos_slvt l=20n nfin=6
.ends

.subckt mux_keep A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=40n nfin=1   $ weak, the latch overrides it
Nn Y A VSS VSS nmos_rvt l=40n nfin=1
.ends

.subckt mux_nand2 A B Y VDD VSS
Npa Y A VDD VDD pmos_rvt l=20n nfin=4
Npb Y B VDD VDD pmos_rvt l=20n nfin=4
Nna Y A S VSS nmos_rvt l=20n nfin=6
Nnb S B VSS VSS nmos_rvt l=20n nfin=6
Cw1 S VSS {wire_cap}
.ends

* Y = !((A + B) C), A the opening tap and B the closing one. The window opens
* on A rising, through Nna, and closes on B falling, through the P stack with B
* next to the output. Nnb only holds Y low between A's fall and B's, so two fins
* keep the closing tap's load down.
.subckt mux_oai21 A B C Y VDD VSS
Nna Y A S VSS nmos_slvt l=20n nfin=6   $ opens the window
Nnb Y B S VSS nmos_rvt l=20n nfin=2
Nnc S C VSS VSS nmos_slvt l=20n nfin=6   $ in series with Nna at the opening
Npa U A VDD VDD pmos_rvt l=20n nfin=6
Npb Y B U VDD pmos_rvt l=20n nfin=6
Npc Y C VDD VDD pmos_rvt l=20n nfin=2
Cw1 S VSS {wire_cap}
Cw2 U VSS {wire_cap}
.ends

* small copies for the replica's window, which only has to straddle the ring's
* edge: two fins, so the taps carry little more than the first stage's window
.subckt mux_oai21s A B C Y VDD VSS
Nna Y A S VSS nmos_slvt l=20n nfin=2   $ opening devices slvt, as in the first stage's window
Nnb Y B S VSS nmos_rvt l=20n nfin=2
Nnc S C VSS VSS nmos_slvt l=20n nfin=2
Npa U A VDD VDD pmos_rvt l=20n nfin=2
Npb Y B U VDD pmos_rvt l=20n nfin=2
Npc Y C VDD VDD pmos_rvt l=20n nfin=1
Cw1 S VSS {wire_cap}
Cw2 U VSS {wire_cap}
.ends

.subckt mux_aoi21s A B C Y VDD VSS
Npa U A VDD VDD pmos_slvt l=20n nfin=2   $ opening devices slvt, as in the first stage's window
Npb U B VDD VDD pmos_rvt l=20n nfin=2
Npc Y C U VDD pmos_slvt l=20n nfin=2
Nna Y A S VSS nmos_rvt l=20n nfin=2
Nnb S B VSS VSS nmos_rvt l=20n nfin=2
Nnc Y C VSS VSS nmos_rvt l=20n nfin=1
Cw1 S VSS {wire_cap}
Cw2 U VSS {wire_cap}
.ends

* Y = !(A B + C), the dual: opens on A falling through Npa, closes on B rising
* through the N stack with B next to the output; Npb only holds Y high
* between A's rise and B's
.subckt mux_aoi21 A B C Y VDD VSS
Npa U A VDD VDD pmos_slvt l=20n nfin=6   $ opens the window
Npb U B VDD VDD pmos_rvt l=20n nfin=2
Npc Y C U VDD pmos_slvt l=20n nfin=6   $ in series with Npa at the opening
Nnb Y B S VSS nmos_rvt l=20n nfin=6
Nna S A VSS VSS nmos_rvt l=20n nfin=6
Nnc Y C VSS VSS nmos_rvt l=20n nfin=2
Cw1 S VSS {wire_cap}
Cw2 U VSS {wire_cap}
.ends

.subckt mux_nor2 A B Y VDD VSS
Npa U A VDD VDD pmos_rvt l=20n nfin=2
Npb Y B U VDD pmos_rvt l=20n nfin=2
Nna Y A VSS VSS nmos_rvt l=20n nfin=2
Nnb Y B VSS VSS nmos_rvt l=20n nfin=2
Cw1 U VSS {wire_cap}
.ends

* Skewed delay elements on the stages' bias: one edge starved, the other fast
.subckt mux_slowfall A Y VBN VBP VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=4
Nnu Y A VSS VSS nmos_rvt l=40n nfin=1
Nns Y A S VSS nmos_rvt l=20n nfin=1
Nb S VBN VSS VSS nmos_rvt l=40n nfin=2
Cc Y VSS {2f*cap_scale}   $ load, sets the backup delay; a capacitor in place of a 32-fin MOS load, because a MOS load with all three terminals on one rail stopped the operating point at ff
Cw1 S VSS {wire_cap}
.ends

.subckt mux_slowrise A Y VBN VBP VDD VSS
Nn Y A VSS VSS nmos_rvt l=20n nfin=4
Npu Y A VDD VDD pmos_rvt l=40n nfin=1
Nps Y A S VDD pmos_rvt l=20n nfin=1
Nb S VBP VDD VDD pmos_rvt l=40n nfin=2
Cc Y VDD {2.3f*cap_scale}   $ load, sets the backup delay, the gate capacitance of the 32-fin MOS load it replaces
Cw1 S VSS {wire_cap}
.ends

* Load of a first-stage output in the replicas: the next stage's input and a
* band capacitor near the 4 GHz bands
.subckt mux_load A VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=6
Nn Y A VSS VSS nmos_rvt l=20n nfin=6
Cb A VSS {4f*cap_scale}
Cw1 Y VSS {wire_cap}
.ends

* Release gate, the reference split with an override: Y = !(A (B + C) + D).
* Nnd and Npd are all that is added, and neither is on the path of the REF edge,
* so a release on REF still lands where an injected edge would.
.subckt mux_release A B C D OT OC VDD VSS
Npd P D VDD VDD pmos_rvt l=20n nfin=4   $ in series with the pull-up, which acts on a hold and never on the REF edge
Npa Y A P VDD pmos_rvt l=20n nfin=2
Npb Y B U VDD pmos_rvt l=20n nfin=3
Npc U C P VDD pmos_rvt l=20n nfin=3
Nnb Y B S VSS nmos_rvt l=20n nfin=8
Nnc Y C S VSS nmos_rvt l=20n nfin=8
Nna S A VSS VSS nmos_rvt l=20n nfin=8
Nnd Y D VSS VSS nmos_rvt l=20n nfin=2   $ small, so Y's load barely moves
Npi OT Y VDD VDD pmos_rvt l=20n nfin=8
Nni OT Y VSS VSS nmos_rvt l=20n nfin=8
Npt OC VSS Y VDD pmos_rvt l=20n nfin=8
Nnt OC VDD Y VSS nmos_rvt l=20n nfin=8
Nxp1 OC OT VDD VDD pmos_rvt l=40n nfin=1
Nxn1 OC OT VSS VSS nmos_rvt l=40n nfin=1
Nxp2 OT OC VDD VDD pmos_rvt l=40n nfin=1
Nxn2 OT OC VSS VSS nmos_rvt l=40n nfin=1
Cw1 Y VSS {wire_cap}
Cw2 U VSS {wire_cap}
Cw3 S VSS {wire_cap}
Cw4 P VSS {wire_cap}
.ends

* REF activity timer: STUCK rises once REF has held either level for the limit,
* and every REF edge restarts it. In each leg a resistor charges the gates of a
* long-channel inverter from 0 V until the inverter trips. The kit's gate oxide is
* thicker at ss and thinner at ff, so the gate capacitance moves against the
* resistor's spread, and the limit stays near 3 ns at every corner: above the 2 ns
* of a reference half period, and short enough that the ring runs again within 6 ns
* of the last REF rising edge.
.subckt mux_timer REFB STUCK VDD VSS

* reference sense, from REF's complement
Nrp REF REFB VDD VDD pmos_rvt l=20n nfin=1   $ one fin, light on the latch's clock inverter
Nrn REF REFB VSS VSS nmos_rvt l=20n nfin=1
Nbp REFD REF VDD VDD pmos_rvt l=20n nfin=1
Nbn REFD REF VSS VSS nmos_rvt l=20n nfin=1

* REF low: TL charges through Rl, cleared on REF high
Npl XL REF VDD VDD pmos_rvt l=20n nfin=1
Rl XL TL {1meg*res_scale}   $ sets the limit with the detector's gates
Nnl TL REF VSS VSS nmos_rvt l=20n nfin=1

* REF high: TH charges through Rh, cleared on REF low
Nph XH REFD VDD VDD pmos_rvt l=20n nfin=1
Rh XH TH {1meg*res_scale}
Nnh TH REFD VSS VSS nmos_rvt l=20n nfin=1

* level detectors, whose gates are the timing capacitance
Ndlp TLB TL VDD VDD pmos_rvt l=200n nfin=8   $ long channel for capacitance; P and N alike keep the trip near VDD/2
Ndln TLB TL VSS VSS nmos_rvt l=200n nfin=8
Ndhp THB TH VDD VDD pmos_rvt l=200n nfin=8
Ndhn THB TH VSS VSS nmos_rvt l=200n nfin=8

* Arming: a supply ramp couples TL and TH half way up through the detectors'
* gates, so a leg counts only once REF has cleared it. AL is set by a REF high
* once TLB is back high, and AH by a REF low once THB is, so arming never lets a
* stale count through, and both power up cleared.
Nsl1 ALB REF SL VSS nmos_rvt l=20n nfin=2   $ overrides Nblp
Nsl2 SL TLB VSS VSS nmos_rvt l=20n nfin=2
Nalp AL ALB VDD VDD pmos_rvt l=80n nfin=1   $ weak, so AL loses the race at power-up
Naln AL ALB VSS VSS nmos_rvt l=20n nfin=1
Nblp ALB AL VDD VDD pmos_rvt l=20n nfin=1
Nbln ALB AL VSS VSS nmos_rvt l=40n nfin=1   $ weak, so ALB wins the race at power-up
Nsh1 AHB REFD SH VSS nmos_rvt l=20n nfin=2
Nsh2 SH THB VSS VSS nmos_rvt l=20n nfin=2
Nahp AH AHB VDD VDD pmos_rvt l=80n nfin=1
Nahn AH AHB VSS VSS nmos_rvt l=20n nfin=1
Nbhp AHB AH VDD VDD pmos_rvt l=20n nfin=1
Nbhn AHB AH VSS VSS nmos_rvt l=40n nfin=1
Cal AL VSS {1f*cap_scale}   $ power-up skew: AL held down and ALB carried up by the ramp
Calb ALB VDD {1f*cap_scale}
Cah AH VSS {1f*cap_scale}
Cahb AHB VDD {1f*cap_scale}

* STUCK = AL !TLB + AH !THB, from NAND gates, whose outputs rise with the supply
* at power-up and so hold STUCK low
Ntlp TLD TLB VDD VDD pmos_rvt l=20n nfin=1
Ntln TLD TLB VSS VSS nmos_rvt l=20n nfin=1
Nthp THD THB VDD VDD pmos_rvt l=20n nfin=1
Nthn THD THB VSS VSS nmos_rvt l=20n nfin=1
Nglp1 GL AL VDD VDD pmos_rvt l=20n nfin=1
Nglp2 GL TLD VDD VDD pmos_rvt l=20n nfin=1
Ngln1 GL AL NL VSS nmos_rvt l=20n nfin=2   $ two in series
Ngln2 NL TLD VSS VSS nmos_rvt l=20n nfin=2
Nghp1 GH AH VDD VDD pmos_rvt l=20n nfin=1
Nghp2 GH THD VDD VDD pmos_rvt l=20n nfin=1
Nghn1 GH AH NH VSS nmos_rvt l=20n nfin=2
Nghn2 NH THD VSS VSS nmos_rvt l=20n nfin=2
Nsp1 STUCK GL VDD VDD pmos_rvt l=20n nfin=2   $ drives the release gate's Nnd and Npd
Nsp2 STUCK GH VDD VDD pmos_rvt l=20n nfin=2
Nsn1 STUCK GL NS VSS nmos_rvt l=20n nfin=2
Nsn2 NS GH VSS VSS nmos_rvt l=20n nfin=2

* wire loads
Cw1 REF VSS {wire_cap}
Cw2 XL VSS {wire_cap}
Cw21 REFD VSS {wire_cap}
Cw3 TL VSS {wire_cap}
Cw4 XH VSS {wire_cap}
Cw5 TH VSS {wire_cap}
Cw6 TLB VSS {wire_cap}
Cw7 THB VSS {wire_cap}
Cw8 AL VSS {wire_cap}
Cw9 ALB VSS {wire_cap}
Cw10 AH VSS {wire_cap}
Cw11 AHB VSS {wire_cap}
Cw12 SL VSS {wire_cap}
Cw13 SH VSS {wire_cap}
Cw14 TLD VSS {wire_cap}
Cw15 THD VSS {wire_cap}
Cw16 GL VSS {wire_cap}
Cw17 GH VSS {wire_cap}
Cw18 NL VSS {wire_cap}
Cw19 NH VSS {wire_cap}
Cw20 NS VSS {wire_cap}
.ends
