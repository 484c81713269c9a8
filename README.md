# Jurtick

Jurtick is a ring-based multiplying DLL, the general clock generator of a system on chip. It multiplies a 250 MHz reference by 12, 16 or 20 to give 3.0, 4.0 or 5.0 GHz, on the ASAP7 predictive FinFET models at 0.7 V ± 5% from -40 to 125 C. It is a pre-layout design. Every analog block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice 45.

A four-stage pseudo-differential current-starved ring runs at N times the reference. Its first stage is merged with the injection gate, so injection adds no fixed delay to the ring. Once every reference cycle that stage takes the reference edge in place of the ring's own edge, so the ring's phase noise accumulates over one reference period at most. A tri-state PFD compares the reference with the ring's own edge that injection replaces. A gate-switched charge pump and a single capacitor then steer the ring's starving current until that edge lands on the reference. Because injection fixes the phase every cycle, the loop is first order and needs no resistor.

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
   logic (SystemVerilog, rtl/): sequencer, band search, trim, lock, loss of reference, registers
```

The control logic (rtl/) starts the loop by itself: it searches the band with the pump off, trims the pump's mismatch, and watches lock and the reference. It is checked in a self-checking Verilator bench closed around a real-number model of every block (model/), which is fitted to block simulations at each corner. On transistors the loop benches still run on preset codes from bench/preset.inc, because the logic does not run inside the transistor loop yet.

## Results

Every figure below comes from one `signoff run signoff/jurtick.toml` on the schematic (every block on transistors, no layout), made by `.ci/run` in a fresh clone of commit 9cc49ef with an empty HOME on 2026-12-22. The run names the bench and the corner. A row that is missed or not measured stands in signoff/pending with its reason.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lock on transistors, typical (`lock_typical`) | ≤ 5 ps | **2.02 ps** | | | loop |
| Lock on transistors, every corner (`lock_corners`) | ≤ 5 ps | 2.02 ps | 11.1 ps (missed) | no value (the transient stopped at 47 ns, 1.88 ps before it) | loop |
| Start error of the lock run | slow start | 40.0 ps | 67.3 ps | 46.6 ps | loop |
| Power at 4 GHz (`power`) | ≤ 6 mW (stretch 4 mW) | **0.339 mW** | | | loop |
| Lowest frequency (`range_low`) | ≤ 3.0 GHz | 1.59 GHz | 1.01 GHz | 2.65 GHz | dline |
| Highest frequency (`range_high`) | ≥ 5.0 GHz | 8.99 GHz | 6.48 GHz | 12.24 GHz | dline |
| Least band overlap (`band_overlap`) | ≥ 10% | 88.0% | 71.1% | 94.0% | dline |
| Largest band step over the mean (`band_step`) | ≤ 1.5 | 1.33 | 1.34 | 1.38 | dline |
| Mux leg skew against replicas (`mux_skew`) | ±1.4 ps | 0.48 ps | 0.32 ps | -1.74 ps (missed) | muxskew |
| Start from 0 V in common mode (`start_up`) | ≤ 32 ns | 10.4 ns | 9.96 ns | 10.6 ns | startup |
| Ring with the reference stopped (`ref_stop_ring`) | ≥ 1 GHz | 3.20 GHz | 3.34 GHz | 3.11 GHz | startup |
| Injection range early / late at the band nearest 3 GHz (`inject_early_3g`, `inject_late_3g`) | ≥ 0.15 T each | 0.078 / 0.087 (missed) | 0 / 0 (missed) | 0 / 0 (missed) | inject |
| Injection range early / late nearest 4 GHz (`inject_early_4g`, `inject_late_4g`) | ≥ 0.15 T each | 0 / 0.097 (missed) | 0 / 0 (missed) | 0 / 0 (missed) | inject |
| Injection range early / late nearest 5 GHz (`inject_early_5g`, `inject_late_5g`) | ≥ 0.15 T each | 0 / 0 (missed) | 0 / 0 (missed) | 0 / 0.100 (missed) | inject |
| SEL rise margin at N = 12, 16, 20 (`sel_rise_margin_12/16/20`) | ≥ 10 ps | 24.7, 4.5, -8.4 ps | 3.8, -19.2, -28.9 ps | no value | select |
| SEL fall margin at N = 12, 16, 20 (`sel_fall_margin_12/16/20`) | ≥ 10 ps | 48.1, 30.0, 18.2 ps | 39.8, 19.5, 8.9 ps | no value | select |
| Ring edges from a restart to the first SEL (`restart_count_12/16/20`) | exactly N | 12, 16, 20 | 12, 16, 20 | no value | select |
| Lock from reset (`lock_time`) | ≤ 2 us | stopped at N = 16 (N = 12: 1.70 us) | stopped at N = 12 | stopped at N = 20 (N = 12 and 16: 1.76 and 1.68 us) | model |
| Loop bandwidth (`bandwidth_low`, `bandwidth_high`) | 4 to 16 MHz | N = 12: 7.22 MHz, then stopped | stopped | N = 12 and 16: 12.35 and 13.48 MHz, then stopped | model |
| Failed checks of the logic bench (`logic_bench`) | 0 | 0 (logic bench on commit 1c534ec; the sign-off run of 9cc49ef had 1 listed miss) | | | logic |
| Unknown outputs after reset (`logic_reset`) | 0 | **0** | | | logic |

At ff the select bench's band search fails and prints placeholders, and the loop transient stopped at 47 ns with "Timestep too small" at the reference driver's node, so the R1 stall is not gone from the whole-loop deck at ff.

The model bench stops wherever the model's mux check finds a REF edge inside the lock window that is not inside SEL, because the first stage's SEL opens only after the ring's due edge at the faster bands: its early side measured -37 ps at ss for 5 GHz and -7 ps for 3 GHz (model bench, ss, block runs). The same SEL timing leaves the injection range far below its 0.15 of a period, and it is the main open item of this revision. At tt the ring's relative gain at band 19, the band nearest 4 GHz, is 0.71 per volt (dline), and the model's fitted loop gain at tt is G = 0.165 at ICP 00 (7.2 MHz).

The logic bench's one miss is a case far beyond ff: with the ring 1.88 times faster than typical, the search's vote reads a ring more than twice too fast as slow, because its edge comes before the PFD is released, and the search ends in CAL_FAIL on band 31 instead of at the slowest band.

![Lock transient at tt](doc/img/lock_tt.png)

![Tuning curves at tt](doc/img/tuning_tt.png)

## CI time

The sign-off run of 9cc49ef by `.ci/run` in a fresh clone took 56 minutes on 8 cores and 328 CPU-minutes (user and system time of the whole run, from `/usr/bin/time -v`). That is over the 200 CPU-minutes aimed at, and on a 2-core machine it would take about 165 minutes, past CI's 120. The loop and startup benches take 20 to 35 CPU-minutes a corner, the delay-line bench 17 to 20, and the model bench and its fault rerun about 9 each. The overrun stands in signoff/pending (ci_time).

That run ended SIGNOFF FAIL on its faults check alone: both new planted faults guard rows that do not pass yet, so they can catch nothing, and they were not yet listed. They are now listed in signoff/pending, and the spec check's open rows were listed exactly as that run found them.

## Running it

The project's tests, which CI runs:

    make test

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | the closed loop on transistors, and the lock transient in doc/img/lock_tt.png |
| `make dline` | the delay-line bench, and the tuning curves in doc/img/tuning_tt.png |
| `make model CORNER=ss` | the model bench at one corner: block runs, fit, lock time and bandwidth |
| `make model-params` | the typical fit, model/mdll_params.svh, which the logic bench uses |
| `make logic` | the logic bench around the model and the Icarus reset test |
| `make logic-lint`, `make logic-synth` | Verilator lint and a Yosys synthesis of rtl/ |
| `make bench-NAME CORNER=ss` | any bench at one corner |
| `make signoff` | the whole sign-off, as CI runs it |

The loop was first closed on behavioural blocks (bench/behav/, bench-side models with the same ports), then the blocks were swapped in one at a time. `bench/behav/mix.sh -- pfd dline` runs a loop deck with the named blocks behavioural and the rest on transistors, outside sign-off. The behavioural divider has no CLR.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the ASAP7 kit under `PDK_ROOT`. `signoff run signoff/jurtick.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, block and planned fault that is not built or not met yet, and which CI prints.

## Notes on the models

The ASAP7 model cards carry no junction parameters, so diffusion capacitance is not simulated. The wire-load estimate of 0.15 fF on every local net (`wire_cap`) stands in for it. Resistors and capacitors are ideal, and their 20% spread over corners is carried by `res_scale` and `cap_scale`. ASAP7 has no mismatch models.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the parents dline.sp and mdll.sp |
| bench/ | benches (ngspice decks), their scripts, the logic bench (bench/logic/), the model bench (bench/model/) and the behavioural blocks under bench/behav/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| rtl/ | the control logic, SystemVerilog |
| model/ | the real-number model around the logic, and its fit |
| tests/ | tests of the project's own scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures and plots |
