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

PUMP_NOTES

## Block figures

BLOCK_TABLE

## Closed loop

LOOP_TABLE

## Not yet built

The sequencer, band search, trim, lock and loss-of-reference logic, the real-number model, the noise budget and the pfdcp, spur and agree benches are not built yet. The rows that rest on them (lock time, bandwidth, static phase error, reference spur, jitter, model agreement, the logic's bench and timing) stand in signoff/pending with the reason.
