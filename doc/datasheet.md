# Jurtick datasheet

Jurtick is a ring-based multiplying DLL for a system on chip. A 250 MHz reference is multiplied by 12, 16 or 20 to 3.0, 4.0 or 5.0 GHz. The design is pre-layout, on the ASAP7 predictive FinFET models, and every analog block is a transistor-level SPICE subcircuit. The control logic is synthesisable SystemVerilog, and a real-number model of every block around that logic gives the lock time and loop bandwidth. In the transistor loop the logic runs through ngspice's d_cosim.

## Operating conditions

| Parameter | Value |
|---|---|
| Reference | 250 MHz, from a kit-device driver in the benches |
| Output | 3.0, 4.0 or 5.0 GHz (N = 12, 16, 20) into a 30 fF clock-tree load |
| Supply | 0.70 V ± 5% |
| Temperature | -40 to 125 C |
| Corners simulated | tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +20%), ff (0.735 V, -40 C, R and C -20%) |
| Wire load | 0.15 fF on every local net, which also stands in for diffusion capacitance |

## How it works

The ring has four pseudo-differential current-starved stages with a weak cross-coupled pair on each. Its period is eight stage delays. A six-bit binary capacitor bank on every stage sets the band (code 0 is the fastest), and VCTRL tunes within the band through dbias, which sets the stages' starving current and gives a copy of it (IREP) to the pump.

The first stage is also the injection gate, so injection adds no fixed delay to the ring. It is a starved pseudo-differential complex gate with the stage's unstarved and starved shares. Inside the injection window SELI it turns its ring leg off and a reference leg of the same structure on, and the two legs have starving sources of their own. While the window is open the stage's hold path does not pass through the ring input, so the reference edge meets the same load whether or not the ring's edge has come. A backup edge, one skewed starved element on the stages' bias and an inverter (about 70 ps at tt), is ANDed with the ring input, so a late or missing reference edge delays the ring but never stops it. START holds the first stage differential. A latch samples it while REF is low, and its release passes through a copy of the reference split, so the first ring edge after a restart lands where an injected edge would. A REF activity timer beside the latch ends the hold by itself once REF has held one level for about 3 ns (2.98 to 3.12 ns at tt, ss and ff), even with START still high, because with the reference lost the logic that would lower START has stopped too. Each of its two legs is an ideal resistor charging the gates of a long-channel inverter, and the kit's gate oxide is thicker at ss and thinner at ff, so the gate capacitance moves against the resistor's spread. CLR, held with START, clears the divider and the retime flop, so the first window after a restart falls on ring edge N.

The window is made from the ring's own taps, so it follows the ring at every band and corner: SELI = EN (Q1P + Q2N) opens when the stage-1 tap rises, three stage delays before the ring's due edge at the first stage's input, and closes when the stage-2 tap falls, two stage delays after it. The opening path (tap, OAI and driver) is unstarved logic of fixed delay against stage delays that shrink with the period, so every device that the opening edge passes is slvt, and the closing devices stay rvt. The stage-1 taps (cells tap_rise and tap_fall) carry a single fin on their other edge, so the ring node sees less gate charge than through the plain two-fin tap. EN = SEL INJ comes from the retime flop, which takes TC from the divider on Q2N falling, a cycle ahead of the window it enables. The divider counts ring cycles from the tap of stage 3 and marks the last cycle of each count with TC. The PFD compares REFG, every reference edge through a full copy of the first stage's reference leg, with FBG, the ring's own edge through a copy of its ring leg, passed inside a window of the same taps gated by SEL alone, so the band search gets FBG with INJ low. Both copies carry the first stage's load, and a 0.3 fF trim on the ring leg's copy brings the skew the loop can't see inside ±1 ps.

Injection resets the phase every reference cycle. A phase error e moves VCTRL by Icp·e/C_f, which moves the next ring edge by G·e with G = Tref·K_rel·Icp/C_f. Near zero offset the first stage moves an injected edge only part of the way onto REF and carries a fraction c of the error into the next cycle, so the error follows z² − (1 + c − G)z + c = 0. The loop bandwidth is fref·ln(1/|z|)/2π of the larger root, which is fref·ln(1/(1 − G))/2π when c = 0. The roots stay real while G < (1 − √c)². Complex roots all have the size √c, so the loop then rings whatever G is. G and c are taken for each error sign, in the model from the pump's slope and the measured carry, and on transistors from a fit to the compares of the agree bench's step run. The jitter transfer to the cycle's last edge peaks at fref/2 by 20·log10((2 + G)/(2 − G)) dB, which is 1.3 dB at G = 0.15.

## Gate-switched charge pump

The pump follows the gate-switched charge pump of "Circuit-Level Design of Charge Pump: Part III" (Phase-Locked Loops, IIT Madras). PFD-driven switches pull the gates of the PMOS and NMOS sources between their bias voltages and the rails, and the P and N sides have bias branches of their own. We changed four things, each for a cost that the lecture names or for a property it leaves open.

The published pump ties each source gate straight to its diode and lets a rail switch pull it away, so every turn-on slews the whole gate capacitance on the bias current alone. We hold VBP and VBN on 200 fF reservoirs and reach the gates through transmission gates instead. A gate then settles by charge sharing in about 20 ps, and the reservoir moves by 3 to 6 mV a pulse, which its diode or amplifier restores within the reference cycle. The sources are small (20 fins a side), so the switched gate is about 1.5 fF and four-fin drivers in the PFD are enough, and the larger drivers that the lecture warns of are not needed.

The published pump matches UP and DN at one control voltage only. On these FinFET models the drain voltage moves each source by about 13% over the control range, so the two currents would part by up to 26%. We set VBN with a replica: a P replica and an N replica meet at a node that a complementary-input amplifier holds at VCTRL, so the N side sinks what the P side sources wherever VCTRL sits. The worst UP to DN mismatch from 0.15 V to VDD - 0.15 V is then 1.3% at tt and under 2% at ss and ff (pump bench, schematic, IREP held at 20 uA; with IREP from dbias, as in the MDLL, the mismatch is larger and the currents follow VCTRL).

The switch complements matter as much as the currents. With UPB and DNB taken one gate later than UP and DN, the P side turned on late and off early against the N side, and a pulse pair at zero error left 0.5 fC on the capacitor, worth 12 ps of phase. The PFD now makes each complement through an always-on transmission gate in place of an inverter, so the pair crosses together, and the residue at zero error is under 0.1 fC at tt and 0.2 fC at ss (PFD bench, schematic). Charge sharing itself remains, and the trim absorbs what is left of it together with the source mismatch.

We park the pump differently too. EN low opens a transmission gate between each bias and its switch, and a small keeper holds the switch side at its off rail, so the source gates stay off whatever the PFD does during the search, while IREP, VBN, the replica amplifier and both reservoirs stay at their operating point. A first version grounded VBN while parked, and after every enable the amplifier slewed its reservoir back over six reference cycles, each of which pumped net UP. The first compare after 20 parked cycles now carries 100.4, 100.2 and 100.5% of a settled compare's charge at tt, ss and ff (pump bench in the CI run of 9d14670). The amplifier is four times its first size, so VBN settles within two reference cycles of power-up.

At the top of VCTRL the P replica sources nothing with its drain at VCTRL, so the replica would turn DN off too, and a loop that reached the rail could never leave it. Above VDD - 0.15 V the amplifier's reference therefore switches from VCTRL to VHI = 0.8 VDD through a comparator with its own divider. At VCTRL = VDD - 0.05 V a DN pulse then carries 0.81 to 0.90 of its mid-range charge, and at 0.05 V an UP pulse 1.07 to 1.08 (pump_rails bench at tt, ss and ff).

ICP scales both sides by switching units of the P diode (7, 10, 14 or 20 units at codes 11 to 00, against 20 in the sources), because the N side follows the P side through the replica. TRIM is a binary DAC in the P replica, so it scales only the N side, linearly, by -30% to +30% of the nominal current.

## Control logic

The logic (rtl/, top module `jurtick_ctrl`) is clocked by REF, with a loss-of-reference detector on DIVCK and an APB register block on pclk. Every analog control leaves on REF falling, so the mux's latch releases a restart on a REF rising edge, and LEAD and WIN are read on REF falling, at least 1 ns after the PFD has decided.

| Port | Direction | Function |
|---|---|---|
| por_n | in | asynchronous power-on reset, active low |
| ref_clk | in | REF, 250 MHz |
| divck | in | DIVCK, for the loss-of-reference detector |
| lead, win | in | the PFD's LEAD (REF came first) and WIN (edges within ±30 ps) |
| pclk, presetn, psel, penable, pwrite, paddr[3:0], pwdata[15:0] | in | register port, pclk at any rate up to 3 GHz and free to stop |
| prdata[15:0], pslverr | out | register port |
| preset, centre, pump_en, iref_en, inj, start, div_clr, pfd_rstb | out | to the mdll pins PRESET, CENTRE, PUMP_EN, IREF_EN, INJ, START, CLR and RSTB |
| band[5:0], trim[5:0], icp[1:0], ratio[1:0] | out | to B5..B0, TRIM5..TRIM0, ICP1..ICP0 and RATIO1..RATIO0 |

| State | Action | Leaves |
|---|---|---|
| BIAS | reference current and ring on, band 0, pump off, VCTRL at VPRE | DIVCK seen toggling; otherwise IREF_EN is pulsed, twice at most, then CAL_FAIL |
| SEARCH | band SAR over six bits, three votes a bit, each on a ring restarted on REF with the divider cleared and read three reference cycles later (55 cycles); a vote is taken as fast when DIVCK falls twice before the compared REF edge, otherwise on LEAD | after bit 0 |
| SETTLE | VCTRL moved from VPRE to VCEN for two cycles with the pump off, then the pump on with ICP from the band and ratio table | WIN high for 8 cycles, or a retry after 64 |
| TRIM | trim SAR on LEAD over six bits, with a wait of ln(2^(b+2))/0.096 cycles before the votes of bit b, then 8 votes (bits 5 to 3) or 10 votes over whole ripple periods (bits 2 to 0) | after bit 0 |
| LOCK | WIN high for 64 cycles in a row | LOCKED, or a retry after 256 |
| LOCKED | WIN low in 8 of 16 cycles is a loss of lock: back to SETTLE on the same band, and to SEARCH on a second loss | |
| FAIL | CAL_FAIL, pump off, VCTRL at VPRE | restart, ratio change or override |

The search keeps the slowest band that is still at or above the target with VCTRL at VPRE, so the ring would start SETTLE fast by anything up to a whole band step. SETTLE therefore starts from VCEN, a second iref tap 4 kOhm of the string below VPRE (18 to 21 mV), which at tt is half a band step slower. The lpf moves VCTRL there within a nanosecond through a 14 fF kick capacitor whose plate follows PRESET, and the CENTRE switch then holds it, because the string's Thevenin resistance would take several reference cycles alone. The band step varies more over the corners than the spacing, so at ss the start still leans fast and at ff it leans slow. A band kept from a search at -40 C falls short of 5 GHz at 125 C at tt and ff, and of 4 GHz at ff, even with VCTRL at the top of its range (failing, band_drift in signoff/pending).

Each search vote also counts DIVCK falls from the REF edge before the ring's release to the compared REF edge. The PFD is let go half a cycle after the release, so on a ring about twice too fast it misses the first count's edge, and the second edge, delayed by the backup edge, can arrive just after the compared REF edge and read slow. Every divider count has exactly one fall, so two falls in that window mean a whole count ended before the compared edge, and the vote is taken as fast whatever LEAD says. The count crosses from DIVCK in Gray code through one stage on REF rising and one on REF falling.

Every SETTLE begins with a pull-in with INJ low. The ring is restarted on a REF edge every four cycles, with two pumped compares between restarts, until the first compare after a restart is inside WIN, and then restarted once more with INJ high. The search leaves up to half a band step plus its decision error, more than the injection range at 4 and 5 GHz, and with injection on a REF edge that comes before the window opens cuts the ring's edge in stage 1 and stops the ring until REF falls. A search that ends on band 0 or 63 with its last vote still pointing past it keeps pulling in over its retries, and CAL_FAIL at an end code means that band failed with VCTRL at the end of its range. The DIVCK-clocked detector declares loss of reference when no REF rising edge comes in two DIVCK periods (eight while the pump is off, because search trials run DIVCK fast). It forces PUMP_EN and INJ low and holds the sequencer in reset until REF has moved in 16 DIVCK periods. A pclk watchdog covers the search, when START holds the ring and DIVCK stops. It sends a ping bit to REF through two flops and back through two more and turns it over each time it returns, so only REF edges can answer it, whatever the ratio or phase of pclk to REF. After 32 pclk periods without an answer it clears REF_ACTIVE, sets LOR and resets the sequencer, which forces PUMP_EN and INJ low and lets DIVCK run for the detector. A round trip takes at most two REF and three pclk periods, so this holds for any pclk up to 3 GHz. REF itself releases that reset within four of its edges once it returns, so a slow or stopped pclk can't hold the loop.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 ENABLE (reset 1), 1 RESTART (write 1), 3:2 RATIO (00 = 12, 01 = 16 at reset, 10 = 20, 11 refused), 4 BAND_MANUAL, 5 TRIM_MANUAL |
| 1 | BAND | 5:0 override value on write, band in use on read |
| 2 | TRIM | 5:0 override value on write, trim in use on read (a larger TRIM gives more DN current) |
| 3 | STATUS | 0 LOCKED, 1 LOL (sticky, write 1 to clear), 2 LOR (sticky, write 1 to clear), 3 CAL_FAIL, 4 REF_ACTIVE, 5 ERR (write 1 to clear), 10:8 STATE |

Addresses 4 to 15 hold no register: an access there answers PSLVERR and reads zero, and a write there sets ERR and changes nothing. A write of ratio code 11 is refused the same way. A change of ratio, a restart or an override passes through BIAS again. The ICP table, one code per group of eight bands for each ratio, is in rtl/README.md.

The logic passes Verilator's lint with -Wall and synthesises in Yosys (`make logic-lint`, `make logic-synth`). Yosys reads it with `read_slang --ignore-assertions`, and Icarus with `-gsupported-assertions`.

## Real-number model

The model (model/, described in model/README.md) runs the logic above around one real-number module a block, cycle by cycle of the reference, in Verilator. The ring's period is a cubic in VCTRL fitted over the band code's switched load, the mux injects REF only inside the measured window (SELI's opening and closing in the ring deck, carried back to the REF pin by the reference split's delay) and otherwise takes the backup edge, the pump gives the measured charge against error from −200 to +200 ps at three control voltages with iref and dbias driving it, and C_f, VPRE and the WIN edges are measured too. The model bench makes its own block runs at each corner, fits them, and runs the model at N = 12, 16 and 20 from reset and from the worst search residual of each sign. G at the lock point comes from the fitted slopes, and the model's own response to a 0.2% ring-speed step must give the same bandwidth within 10%.

## Block figures

Every figure below comes from the CI run named in the README (`signoff run`, schematic, 2026-12-25), bench and corner as named, except VPRE and VCEN, which come from the model bench's block runs outside CI on a tree with the same blocks. The outbuf bench has no row, so that run did not simulate it.

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| dline | lowest and highest frequency | 1.59 to 9.01 GHz | 1.01 to 6.49 GHz | 2.65 to 12.28 GHz |
| dline | least overlap of adjacent bands in 3 to 5 GHz | 88.1% | 70.0% | 93.8% |
| dline | largest band step over the mean step | 1.33 | 1.34 | 1.44 |
| mux | ring leg to INP, reference leg to INP | 33.8 and 54.7 ps | 52.3 and 76.6 ps | 21.9 and 40.6 ps |
| mux | skew the loop can't see | 0.19 ps | 0.60 ps | 0.50 ps |
| stage | stage delay near 4 GHz (muxskew) | 29.7 ps | 46.0 ps | 18.8 ps |
| pump | UP and DN current at VDD/2 (ICP 01, TRIM 32, IREP 20 uA) | 41.7 and 41.9 uA | 42.7 and 42.9 uA | 41.9 and 42.2 uA |
| pump | worst UP/DN mismatch, 0.15 V to VDD - 0.15 V, IREP 20 uA | 1.32% | 1.95% | 1.96% |
| pump | trim range of the N side | -30.3 to +29.7% | -30.4 to +29.8% | -30.4 to +29.8% |
| pump | first compare after 20 parked cycles, of a settled one (pump_first) | 100.5% | 100.0% | 100.8% |
| pump | charge at the rails over mid-range, the lesser side | 0.879 | 0.807 | 0.896 |
| pfd | WIN and LEAD correct, with long and with 80 ps FBG pulses | yes | yes | yes |
| iref | VPRE and VCEN (model bench) | 0.360 and 0.340 V | 0.338 and 0.320 V | 0.379 and 0.359 V |
| divider | count at ratio codes 00, 01, 10, and 16 at 7.5 and 1.8 GHz | 12, 16, 20, 16, 16 | 12, 16, 20, 16, 16 | 12, 16, 20, 16, 16 |
| divider | CK to TC | 24.0 ps | 32.4 ps | 18.1 ps |
| retime | setup and hold margin of TC | 83.2 and 29.7 ps | 70.1 and 33.8 ps | 92.0 and 26.9 ps |
| inject | early and late range at the band nearest 4 GHz | 0.100 and 0.111 T | 0.000 and 0.131 T | 0.138 and 0.000 T |
| select | window opening before the first mux input edge at N = 12, 16, 20 | 89.1, 56.8, 36.2 ps | 75.8, 40.9, 18.6 ps | 85.9, 65.4, 46.0 ps |
| select | window closing margin at N = 12, 16, 20 | 48.4, 31.3, 20.0 ps | 41.4, 22.3, 11.1 ps | 47.2, 35.7, 25.6 ps |
| select | ring edges from a restart to the first window | 12, 16, 20 | 12, 16, 20 | 12, 16, 20 |
| mux | REF lost in a hold, last REF edge to the ring's edge (startup) | 5.01 ns | 5.13 ns | 5.06 ns |
| model | lock from reset, worst case | 1.76 us | 1.76 us | 1.70 us |
| model | loop bandwidth over N = 12, 16, 20 and both signs, from the larger root with the carry of partial injection | 7.49 to 12.13 MHz | 7.28 to 10.51 MHz | 16.72 to 28.18 MHz |
| model | ratio and sign cases with complex roots | 0 | 0 | 5 |

The bank's capacitors are 0.265, 0.468, 0.83, 1.49, 2.84 and 5.46 fF with switches of 1, 1, 2, 4, 8 and 16 fins, sized so the switched-in loads are binary. The retime bench clocks the flop on Q2N falling as the top cell does; its SEL is one ring period wide and is the window's enable, not the window.

## Closed loop

The loop takes the specification's two-run form. The loop bench runs the whole MDLL at N = 16 on transistors for ten reference cycles from the lock point, with the logic through d_cosim in LOCK and band and trim written over its register port. The settle bench runs the settling from SETTLE's centred start on a behavioural delay line and divider fitted to their block runs at the corner, with the PFD, pump, filter and logic as in the loop. The startup bench ramps the supply from 0 V with the ring in common mode to the third DIVCK edge, then stops REF low and high from the lock point. Figures from the CI run named in the README.

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest error over the last eight cycles, transistor run from lock | 4.19 ps | 2.54 ps | 4.93 ps |
| State at the end of the transistor run | LOCKED | LOCKED | LOCKED |
| Supply power over the last eight cycles | 0.352 mW | 0.293 mW | 0.476 mW |
| Start error and largest error over the last eight compares, settling run | 21.5 and 2.2 ps | -44.6 and 1.1 ps | 79.9 and 1.22 ps |
| START falling to the third DIVCK edge | 10.4 ns | 9.9 ns | 10.6 ns |
| Ring with REF stopped, lower of low and high | 3.20 GHz | 3.31 GHz | 3.12 GHz |
| Model against transistors on a 15 ps REF step | 7.7% | 5.7% | 6.5% |
| G and c, ring late | 0.233 and 0.072 | 0.208 and -0.048 | 0.383 and 0.348 |
| G and c, ring early | 0.060 and 0.004 | 0.257 and -0.067 | 0.241 and 0.208 |
| Transistor loop bandwidth, smaller and larger side, from the larger root | 2.47 and 11.89 MHz | 8.69 and 10.70 MHz | 17.55 and 21.01 MHz |
| Sides with complex roots | 0 | 0 | 1 |
| Jitter peaking at fref/2 from the fitted G, ring late and ring early | 2.03 and 0.52 dB | 1.81 and 2.24 dB | 3.37 and 2.10 dB |
| Pull-in from the largest band step, worse sign, compares to WIN | | 7 | |

The bandwidth rows of the model and of the transistor step run share one definition, the larger root of z² − (1 + c − G)z + c = 0 with G and c fitted for each sign. The jitter peaking is 20·log10((2 + G)/(2 − G)) with the fitted G, without the carry, and has no limit. At ff the mux takes early edges only in part (a carry of about 0.3), so with the smallest ICP code the loop there has complex roots and both bandwidth_high and bandwidth_transistor_high are missed. At tt the transistor decay depends on the error's sign: the deviation toward zero error decays four times more slowly than the one away from it, so bandwidth_transistor_low is missed there (README and signoff/pending).

## Not yet built

The pfdcp, spur and flow benches, the noise budget and the supply sensitivity, the doubled-wire-load study and the band-bit fault are not built yet. Band drift (band_drift) fails on the built bands, as Control logic describes, and its row is not built yet. Every row that rests on them, and every row missed in the run above, stands in signoff/pending with its reason and best figure.
