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

Every figure below comes from the CI run of commit 4aca002: `.ci/run` in a fresh clone with an empty HOME on 2026-12-22, which ran `make test` and `signoff run signoff/jurtick.toml` on the schematic (every block on transistors, no layout) and ended SIGNOFF OPEN, every failure listed in signoff/pending. The run names the bench and the corner. A pre-landing sign-off run of the same tree, before the startup deck's last step cap, gave the same figures except the startup bench's at ff, where its stop run had stalled.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lock on transistors, typical (`lock_typical`) | ≤ 5 ps | **2.06 ps** | | | loop |
| Lock on transistors, every corner (`lock_corners`) | ≤ 5 ps | 2.06 ps | 2.19 ps | 0.83 ps | loop |
| Start error of the lock run | slow start | 8.3 ps | 4.1 ps | 24.3 ps | loop |
| Power at 4 GHz (`power`) | ≤ 6 mW (stretch 4 mW) | **0.341 mW** | | | loop |
| Lowest frequency (`range_low`) | ≤ 3.0 GHz | 1.59 GHz | 1.01 GHz | 2.65 GHz | dline |
| Highest frequency (`range_high`) | ≥ 5.0 GHz | 9.01 GHz | 6.49 GHz | 12.28 GHz | dline |
| Least band overlap (`band_overlap`) | ≥ 10% | 87.9% | 69.6% | 93.8% | dline |
| Largest band step over the mean (`band_step`) | ≤ 1.5 | 1.33 | 1.26 | 1.44 | dline |
| Mux leg skew against replicas (`mux_skew`) | ±1.4 ps | 0.05 ps | 0.24 ps | 0.27 ps | muxskew |
| Start from 0 V in common mode (`start_up`) | ≤ 32 ns | 10.4 ns | 9.94 ns | 10.6 ns | startup |
| Ring with the reference stopped (`ref_stop_ring`) | ≥ 1 GHz | 3.20 GHz | 3.35 GHz | 3.11 GHz | startup |
| Injection range early / late at the band nearest 3 GHz (`inject_early_3g`, `inject_late_3g`) | ≥ 0.15 T each | 0.107 / 0.072 (missed) | 0 / 0.086 (missed) | 0.138 / 0 (missed) | inject |
| Injection range early / late nearest 4 GHz (`inject_early_4g`, `inject_late_4g`) | ≥ 0.15 T each | 0 / 0.119 (missed) | 0 / 0 (missed) | 0.121 / 0 (missed) | inject |
| Injection range early / late nearest 5 GHz (`inject_early_5g`, `inject_late_5g`) | ≥ 0.15 T each | 0 / 0.112 (missed) | 0 / 0.089 (missed) | 0.094 / 0.082 (missed) | inject |
| Window opening before the first mux input edge at N = 12, 16, 20 (`sel_rise_margin_12/16/20`) | ≥ 10 ps | 71.6, 40.8, 21.6 ps | 53.9, 21.2, 1.0 ps (N = 20 missed) | 72.5, 53.1, 34.4 ps | select |
| Window closing margin at N = 12, 16, 20 (`sel_fall_margin_12/16/20`) | ≥ 10 ps | 48.8, 31.7, 20.7 ps | 42.3, 23.4, 12.4 ps | 47.6, 36.1, 26.0 ps | select |
| Ring edges from a restart to the first window (`restart_count_12/16/20`) | exactly N | 12, 16, 20 | 12, 16, 20 | 12, 16, 20 | select |
| Retime setup / hold margin (`retime_setup`, `retime_hold`) | ≥ 0 | 83.2 / 29.7 ps | 70.1 / 33.8 ps | 92.0 / 26.9 ps | retime |
| Lock from reset (`lock_time`) | ≤ 2 us | 1.76 us | no value (mux check at N = 20) | 1.76 us | model |
| Loop bandwidth (`bandwidth_low`, `bandwidth_high`) | 4 to 16 MHz | 7.05 to 7.15 MHz | no value (7.99 and 8.39 MHz at N = 12, 16) | 12.43 to 13.26 MHz | model |
| Failed checks of the logic bench (`logic_bench`) | 0 | **0** | | | logic |
| Unknown outputs after reset (`logic_reset`) | 0 | **0** | | | logic |

The injection window is now made inside the mux from the ring's own taps, so it follows the ring over bands and corners: SELI opens on the stage-1 tap and closes on the stage-2 tap, enabled by the retime flop a cycle ahead. Every SEL margin and restart count is met but one: at ss on the band for 5 GHz the window opens only 1.0 ps before the reference pin's edge, because the tap and its gates take most of the three stage delays of lead. The same late opening stops the model bench's ratio-20 run at ss on its mux check. The injection range stays short of 0.15 of a period on both sides: an early reference edge moves the first stage's output by more than 1 ps once it is about a tenth of a period early. The loop on transistors locks at every corner from a slow start, and swings out to several times its first compared error (to -46 ps at tt and -74 ps at ss) at cycles 5 and 6 before it settles.

The model's fit at tt gives G = 0.165 at ICP 00 (7.15 MHz) at ratio 12, and the logic bench passes with the typical parameters refitted by model/fit.py from the pre-landing run's tt block runs (logic bench run after the refit and in the CI run, 0 failures).

![Lock transient at tt, loop bench in the CI run of 4aca002](doc/img/lock_tt.png)

![Tuning curves at tt, dline bench in the CI run of 4aca002](doc/img/tuning_tt.png)

## CI time

The CI run of 4aca002 took 142 CPU-minutes (8501 s of user and system time of the whole of `.ci/run`, from `/usr/bin/time -v`) and 26 minutes on 8 cores. That is under the 200 CPU-minutes aimed at; on a 2-core machine it would take over 71 minutes, inside CI's 120. In that run the loop bench took 9.2 to 12.7 minutes a corner at 20 reference cycles (ngspice's own elapsed totals, one thread a run), the startup bench 9.5 to 11.7, and the model bench about 4 a corner; the faults check, which reruns the model bench with the doubled pump mirror, took 7.3 minutes.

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
