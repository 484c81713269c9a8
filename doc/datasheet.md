# Jurtick datasheet

Jurtick is a ring-based multiplying DLL for a system on chip. A 250 MHz reference is multiplied by 12, 16 or 20 to 3.0, 4.0 or 5.0 GHz. The design is pre-layout, on the ASAP7 predictive FinFET models, and every analog block is a transistor-level SPICE subcircuit. This revision has every analog block on transistors and the loop locking at the typical corner. The control logic and the model are not built yet, so the loop is started from preset codes in the benches.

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

The ring has four pseudo-differential current-starved stages with a weak cross-coupled pair on each. Its period is eight stage delays, with the injection multiplexer inside the first. A six-bit binary capacitor bank on every stage sets the band, and VCTRL tunes within the band through dbias, which sets the stages' starving current and gives a copy of it (IREP) to the pump.

The divider counts ring cycles from the tap of stage 3 and marks the last cycle of each count with TC. The retime flop takes TC on the tap of stage 2's P output, and SEL is that flop's output ANDed with the tap of stage 2's N output. SEL is therefore half a ring period wide, rises a quarter period before the ring edge that will be replaced, and falls two stages after the edge actually injected. While SEL and INJ are high, the multiplexer passes the reference edge in place of the ring's own edge, ORed with a copy of the ring input delayed by about one stage. A late or missing reference edge therefore delays the ring by a stage at most, and the ring never stops.

The PFD compares REFG, every reference edge through a replica of the multiplexer's reference leg, with FBG, the ring's own edge through a replica of its ring leg, passed during SEL only. Both replicas are loaded like the multiplexer output, so the loop nulls the error at the ring itself. Injection resets the phase every reference cycle, so the loop is first order: a phase error e moves VCTRL by Icp·e/C_f, and the next error is (1 − G)·e with G = Tref·K_rel·Icp/C_f.

## Gate-switched charge pump

The pump follows the gate-switched charge pump of "Circuit-Level Design of Charge Pump: Part III" (Phase-Locked Loops, IIT Madras). PFD-driven switches pull the gates of the PMOS and NMOS sources between their bias voltages and the rails, and the P and N sides have bias branches of their own. We changed four things, each for a cost that the lecture names or for a property it leaves open.

The published pump ties each source gate straight to its diode and lets a rail switch pull it away, so every turn-on slews the whole gate capacitance on the bias current alone. We hold VBP and VBN on 200 fF reservoirs and reach the gates through transmission gates instead. A gate then settles by charge sharing in about 20 ps, and the reservoir moves by 3 to 6 mV a pulse, which its diode or amplifier restores within the reference cycle. The sources are small (20 fins a side), so the switched gate is about 1.5 fF and four-fin drivers in the PFD are enough, and the larger drivers that the lecture warns of are not needed.

The published pump matches UP and DN at one control voltage only. On these FinFET models the drain voltage moves each source by about 13% over the control range, so the two currents would part by up to 26%. We set VBN with a replica: a P replica and an N replica meet at a node that a complementary-input amplifier holds at VCTRL, so the N side sinks what the P side sources wherever VCTRL sits. The worst UP to DN mismatch from 0.15 V to VDD - 0.15 V is then 1.3% at tt and under 2% at ss and ff (pump bench, schematic).

The switch complements matter as much as the currents. With UPB and DNB taken one gate later than UP and DN, the P side turned on late and off early against the N side, and a pulse pair at zero error left 0.5 fC on the capacitor, worth 12 ps of phase. The PFD now makes each complement through an always-on transmission gate in place of an inverter, so the pair crosses together, and the residue at zero error is under 0.1 fC at tt and 0.2 fC at ss (PFD bench, schematic). Charge sharing itself remains, and the trim absorbs what is left of it together with the source mismatch.

ICP scales both sides by switching units of the P diode (7, 10, 14 or 20 units against 20 in the sources), because the N side follows the P side through the replica. TRIM is a binary DAC in the P replica, so it scales only the N side, linearly, by -30% to +30% of the nominal current.

## Block figures

Each block bench was run with `signoff sim signoff/jurtick.toml BENCH --corner C` on the schematic while the blocks were designed. From this revision the pump, pfd, divider and retime benches also run in `signoff run` through rows of their own. The outbuf bench has no row yet.

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| dline | lowest and highest frequency, all 64 bands | 1.84 to 7.68 GHz | 1.18 to 5.57 GHz | not measured |
| dline | least overlap of adjacent bands in 3 to 5 GHz | 66.4% | 54.5% | not measured |
| dline | relative gain of the band nearest 4 GHz | 0.57 /V (band 23) | 0.41 /V (band 8) | not measured |
| dline | IREP at VCTRL 0.15 V, mid, VDD - 0.15 V | 6.8, 17.1, 29.0 uA | 6.6, 14.0, 21.8 uA | |
| stage | stage delay at the band nearest 4 GHz | 23.0 ps | 35.7 ps | 14.6 ps |
| mux | ring leg and reference leg delay | 29.1 and 26.3 ps | 41.2 and 36.2 ps | 20.8 and 19.6 ps |
| mux | skew the loop can't see | -0.11 ps | -0.13 ps | -0.13 ps |
| pump | UP and DN current at VDD/2 (ICP 01, TRIM 32) | 41.7 and 41.9 uA | 42.7 and 42.9 uA | 41.9 and 42.2 uA |
| pump | worst UP/DN mismatch, 0.15 V to VDD - 0.15 V | 1.3% | 1.9% | 2.0% |
| pump | trim range of the N side | -30.3 to +29.7% | -30.4 to +29.8% | -30.4 to +29.8% |
| pump | ICP 11 against ICP 00 (nominal 2.86) | 2.73 | 2.59 | 2.78 |
| pfd | charge per ps of error into C_f | 0.043 fC | 0.045 fC | 0.043 fC |
| pfd | charge left at zero error | 0.09 fC | 0.20 fC | 0.01 fC |
| pfd | WIN and LEAD correct | yes | yes | yes |
| iref | VPRE | 0.389 V | 0.366 V | 0.410 V |
| divider | count at ratio codes 00, 01, 10 | 12, 16, 20 | 12, 16, 20 | 12, 16, 20 |
| divider | count 16 at 7.5 and 1.8 GHz | 16, 16 | 16, 16 | 16, 16 |
| divider | CK to TC | 25.1 ps | 34.2 ps | 18.9 ps |
| retime | SEL width at 4 GHz (T/2 = 125 ps) | 126.6 ps | 127.2 ps | 126.3 ps |
| retime | SEL centre after the ideal centre | 12.9 ps | 17.5 ps | 9.8 ps |
| retime | setup and hold margin of TC | 87.4 and 27.4 ps | 75.9 and 30.7 ps | 94.9 and 25.3 ps |
| outbuf | rise and fall into 30 fF | 15.4 and 14.9 ps | 23.7 and 21.6 ps | 10.4 and 10.6 ps |

At 4 GHz and tt the divider draws 11 uW, the retime 5 uW and the output buffer 84 uW, of which 59 uW is the 30 fF load. The pump draws 80 uA when idle, including IREP and the floor currents, and the reference 20 uA.

## Closed loop

The loop bench runs the whole MDLL at N = 16 on transistors from a supply ramp, with the band and VCTRL preset so that the ring starts slow by about 50 ps a reference cycle. A first pass with injection and the pump off finds where the ring's own edge falls, and the second pass puts the reference edge on it and closes the loop for 40 reference cycles. Figures are from `signoff run` (loop bench, schematic).

| Figure | tt | ss |
|---|---|---|
| Start error at the second compared edge | 61.6 ps | 51.9 ps |
| Largest error over the last eight cycles | 1.1 ps | 19.7 ps |
| SEL margin at its rising and falling edge | 23.5 and 26.4 ps | 11.5 and 6.6 ps |
| Supply power over the last eight cycles | 0.33 mW | 0.27 mW |

At tt the loop settles with a -1.1 ps residual, the untrimmed offset of the pump and PFD. At ss it had not settled by cycle 40. The start error there exceeds the range that injection corrects in full, which runs from SEL rising to the backup edge and is narrowed at ss by SEL's 17 ps lateness, so part of each error carries into the next cycle. At ff the transient stalls at -40 C before the loop closes. Both stand in signoff/pending.

## Not yet built

The sequencer, band search, trim, lock and loss-of-reference logic, the real-number model, the noise budget and the pfdcp, spur and agree benches are not built yet. The rows that rest on them (lock time, bandwidth, static phase error, reference spur, jitter, model agreement, the logic's bench and timing) stand in signoff/pending with the reason.
