# Jurtick

Jurtick is a ring-based multiplying DLL, the general clock generator of a system on chip. It multiplies a 250 MHz reference by 12, 16 or 20 to give 3.0, 4.0 or 5.0 GHz, on the ASAP7 predictive FinFET models at 0.7 V ± 5% from -40 to 125 C. It is a pre-layout design. Every analog block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice 45.

A four-stage pseudo-differential current-starved ring runs at N times the reference. Once every reference cycle the injection multiplexer replaces one ring edge by the reference edge, so the ring's phase noise accumulates over one reference period at most. A tri-state PFD compares the reference with the ring's own edge that injection replaces. A gate-switched charge pump and a single capacitor then steer the ring's starving current until that edge lands on the reference. Because injection fixes the phase every cycle, the loop is first order and needs no resistor.

```
 REF ────────────┬──────────────────────────────────────┐
                 │                                      ▼
                 │  REFG,FBG (mux leg replicas)   ┌──────────────────────────┐ phase ┌────────┐
                 │     ┌──────────────────────────┤ dline: mux, four stages, ├──────►│ outbuf ├─► CKOUT (30 fF)
                 │     ▼                          │ six-bit banks, dbias     │       └────────┘
                 │  ┌─────┐ UP,DN ┌──────┐ VCTRL  └───▲──────────▲────────┬─┘
                 └─►│ pfd ├──────►│ pump ├───┬───────►┘      SEL │        │ ring phase
                    └──┬──┘       └──▲───┘ ┌─┴─┐           ┌─────┴──┐ TC ┌▼──────────┐
                 LEAD,WIN   IREP,ICP │     │lpf│           │ retime │◄───┤ divider   ├─► DIVCK
                       │       ┌─────┴┐    └───┘           └────────┘    │ ÷12/16/20 │
                       │       │ iref │                                  └───────────┘
                       ▼       └──────┘
   logic (SystemVerilog, not built yet): sequencer, band search, trim, lock, loss of reference, registers
```

## Results

Every figure below comes from `signoff run signoff/jurtick.toml` on the schematic (every block on transistors, no layout), run in the work tree on 2026-12-21. The run names the bench and the corner. ff figures of the benches that stall at -40 C are missing (see the pending list and doc/failures.md).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lock on transistors, typical (`lock_typical`) | ≤ 5 ps | **1.1 ps** | | | loop |
| Lock on transistors, every corner (`lock_corners`) | ≤ 5 ps | 1.1 ps | 19.7 ps (missed) | not measured | loop |
| Start error of the lock run | ≥ 50 ps asked | 61.6 ps | 51.9 ps | | loop |
| Power at 4 GHz (`power`) | ≤ 6 mW (stretch 4 mW) | **0.33 mW** | | | loop |
| Lowest frequency (`range_low`) | ≤ 3.0 GHz | 1.84 GHz | 1.18 GHz | not measured | dline |
| Highest frequency (`range_high`) | ≥ 5.0 GHz | 7.68 GHz | 5.57 GHz | not measured | dline |
| Least band overlap (`band_overlap`) | ≥ 10% | 66.4% | 54.5% | not measured | dline |
| SEL rise margin (`sel_rise_margin`) | ≥ 10 ps | 23.5 ps | 11.5 ps | not measured | loop |
| SEL fall margin (`sel_fall_margin`) | ≥ 10 ps | 26.4 ps | 6.6 ps (missed) | not measured | loop |
| Mux leg skew against replicas (`mux_skew`) | ±1.4 ps | -0.11 ps | -0.13 ps | -0.13 ps | muxskew |
| Start from 0 V in common mode (`start_up`) | ≤ 32 ns | 11.5 ns | 11.4 ns | not measured | startup |
| Ring with the reference stopped (`ref_stop_ring`) | ≥ 1 GHz | 3.34 GHz | 3.49 GHz | not measured | refstop |

At tt the ring's relative gain is 0.57 per volt (dline, band 23 holds 4 GHz) and the pump delivers 0.043 fC per ps of error into a 500 fF capacitor (pfd bench), so the loop gain G is about 0.2. The pump, pfd, divider and retime benches have rows of their own from this revision. The outbuf bench has none, so sign-off does not run it, and it runs by `make bench-outbuf`. The block figures at every corner are in doc/datasheet.md.

The rows that rest on the logic, the model, the noise budget and the pfdcp, spur and agree benches are not built yet and stand in signoff/pending, which CI prints.

![Lock transient at tt](doc/img/lock_tt.png)

![Tuning curves at tt](doc/img/tuning_tt.png)

## Running it

The closed loop at the typical corner, which also writes the lock transient to doc/img/lock_tt.png:

    make loop

The project's tests, which CI runs:

    make test

`make dline` runs the delay-line bench and redraws the tuning curves, `make bench-NAME CORNER=ss` runs any bench at one corner, and `make signoff` runs the whole sign-off.

The loop was first closed on behavioural blocks (bench/behav/, bench-side models with the same ports). With every block behavioural it locked from a 65 ps start error to 0.6 ps at tt (`PARAMS=vctrl0=0.30 bench/behav/mix.sh -- all`, on an earlier revision of the loop deck with 1 ps steps). The loop filter and the current reference were then swapped in one at a time and the loop still locked (0.9 ps). The pump and PFD swaps were stopped, one for CPU time and one because the operating point failed. The remaining blocks went in together once the loop decks started from a supply ramp. `bench/behav/mix.sh -- pfd dline` runs a loop deck with the named blocks behavioural and the rest on transistors, outside sign-off.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the ASAP7 kit under `PDK_ROOT`. `signoff run signoff/jurtick.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, block and planned fault that is not built or not met yet, and which CI prints.

## Notes on the models

The ASAP7 model cards carry no junction parameters, so diffusion capacitance is not simulated. The wire-load estimate of 0.15 fF on every local net (`wire_cap`) stands in for it. Resistors and capacitors are ideal, and their 20% spread over corners is carried by `res_scale` and `cap_scale`. ASAP7 has no mismatch models.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the parents dline.sp and mdll.sp |
| bench/ | benches (ngspice decks), their scripts, and the behavioural blocks under bench/behav/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the project's own scripts, with their inputs in tests/cases/ |
| doc/ | datasheet, design review, design failures and plots |
