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

Every figure below comes from the CI run of commit 9d14670: `.ci/run` in a fresh clone with an empty HOME and a copy of the shared folder beside it on 2026-12-23, which ran `make test` and `signoff run signoff/jurtick.toml` on the schematic (every block on transistors, no layout) and ended SIGNOFF OPEN with exit 0, every failure listed in signoff/pending, and all three planted faults caught (the doubled pump mirror fails bandwidth_high at every corner). The run names the bench and the corner.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lock on transistors, typical (`lock_typical`) | ≤ 5 ps | **0.43 ps** | | | loop |
| Lock on transistors, every corner (`lock_corners`) | ≤ 5 ps | 0.43 ps | 0.48 ps | 0.92 ps | loop |
| Start error of the lock run | slow start | 9.4 ps | 2.52 ps | 27.1 ps | loop |
| Power at 4 GHz (`power`) | ≤ 6 mW (stretch 4 mW) | **0.36 mW** | | | loop |
| Lowest frequency (`range_low`) | ≤ 3.0 GHz | 1.59 GHz | 1.01 GHz | 2.65 GHz | dline |
| Highest frequency (`range_high`) | ≥ 5.0 GHz | 9.02 GHz | 6.495 GHz | 12.29 GHz | dline |
| Least band overlap (`band_overlap`) | ≥ 10% | 88.1% | 70% | 93.8% | dline |
| Largest band step over the mean (`band_step`) | ≤ 1.5 | 1.33 | 1.34 | 1.44 | dline |
| Mux leg skew against replicas (`mux_skew`) | ±1.4 ps | 0.19 ps | 0.60 ps | 0.50 ps | muxskew |
| Start from 0 V in common mode (`start_up`) | ≤ 32 ns | 10.4 ns | 9.92 ns | 10.6 ns | startup |
| Ring with the reference stopped (`ref_stop_ring`) | ≥ 1 GHz | 3.2 GHz | 3.31 GHz | 3.12 GHz | startup |
| REF lost inside a restart's hold, last REF edge to the ring's edge (`hold_release`) | ≤ 6 ns | 5.01 ns | 5.13 ns | 5.06 ns | startup |
| First compare after 20 parked cycles, of a settled one (`pump_first_compare`) | 90 to 110% | 100.4% | 100.2% | 100.5% | pump |
| Charge at the rails over mid-range, lesser of UP at 0.05 V and DN at VDD - 0.05 V (`pump_rails`) | ≥ 0.5 | 0.879 | 0.807 | 0.896 | pump |
| UP to DN mismatch, 0.15 V to VDD - 0.15 V (`pump_match`) | ≤ 5% | 1.32% | 1.95% | 1.96% | pump |
| Injection range early / late at the band nearest 3 GHz (`inject_early_3g`, `inject_late_3g`) | ≥ 0.15 T each | 0.124 / 0.0653 | 0 / 0.121 | 0.148 / 0 | inject |
| Injection range early / late nearest 4 GHz (`inject_early_4g`, `inject_late_4g`) | ≥ 0.15 T each | 0.0998 / 0.111 | 0 / 0.131 | 0.138 / 0 | inject |
| Injection range early / late nearest 5 GHz (`inject_early_5g`, `inject_late_5g`) | ≥ 0.15 T each | 0 / 0.175 | 0 / 0 | 0.107 / 0.0754 | inject |
| Window opening before the first mux input edge at N = 12, 16, 20 (`sel_rise_margin_12/16/20`) | ≥ 10 ps | 89.1, 56.8, 36.2 ps | 75.8, 40.9, 18.6 ps | 85.9, 65.4, 46 ps | select |
| Window closing margin at N = 12, 16, 20 (`sel_fall_margin_12/16/20`) | ≥ 10 ps | 48.4, 31.3, 20 ps | 41.4, 22.3, 11.1 ps | 47.2, 35.7, 25.6 ps | select |
| Ring edges from a restart to the first window (`restart_count_12/16/20`) | exactly N | 12, 16, 20 | 12, 16, 20 | 12, 16, 20 | select |
| Retime setup / hold margin (`retime_setup`, `retime_hold`) | ≥ 0 | 83.2 / 29.7 ps | 70.1 / 33.8 ps | 92 / 26.9 ps | retime |
| Lock from reset (`lock_time`) | ≤ 2 us | 1.76 us | 1.76 us | 1.7 us | model |
| Loop bandwidth, smaller and larger G (`bandwidth_low`, `bandwidth_high`) | 4 to 16 MHz | 7.76 / 8.178 MHz | 8.33 / 9.167 MHz | 12.33 / 15.16 MHz | model |
| Failed checks of the logic bench (`logic_bench`) | 0 | **0** | | | logic |
| Unknown outputs after reset (`logic_reset`) | 0 | **0** | | | logic |

The pump now parks by opening its switch paths and keeps its bias, replica amplifier and reservoirs at their operating point, so the first compare after an enable carries its whole charge, and above VDD - 0.15 V the replica takes a fixed reference so DN keeps its current at the top rail. The loop bench enables the pump one reference cycle before its first compare, as the logic does. In the cycle tables below every VCTRL step has the sign of the error of the compare before it, counted from the static phase error that the trim leaves, but for one step of 0.02 mV at ss noted below, and no run swings out past its start, where the previous revision swung from +8.3 to -46 ps at tt. The second compare is larger than the first at every corner, because the mux releases the ring about 11 ps sooner after its REF edge than an injected edge passes, so the first compared cycle is short (`start_release` in signoff/pending). From the second compare on the error falls by 0.6 to 0.8 a cycle.

Loop bench cycle tables in the CI run of 9d14670: the error at the PFD inputs (FBG less REFG) of each compared cycle, and the VCTRL step that the compare before it made. The loop starts from VCTRL 0.3317 V at tt, 0.2705 V at ss and 0.3708 V at ff, and settles at 0.3375, 0.2746 and 0.3796 V.

| Cycle | tt error (ps) | tt VCTRL step (mV) | ss error (ps) | ss VCTRL step (mV) | ff error (ps) | ff VCTRL step (mV) |
|---|---|---|---|---|---|---|
| 1 | 9.40 |  | 2.52 |  | 27.05 |  |
| 2 | 18.87 | +0.52 | 12.17 | +0.29 | 28.42 | +1.92 |
| 3 | 13.94 | +1.30 | 7.67 | +1.21 | 20.87 | +2.08 |
| 4 | 10.85 | +0.95 | 5.43 | +0.80 | 14.80 | +1.61 |
| 5 | 8.06 | +0.77 | 3.66 | +0.59 | 10.97 | +1.14 |
| 6 | 5.98 | +0.59 | 2.35 | +0.42 | 7.33 | +0.84 |
| 7 | 4.28 | +0.48 | 1.44 | +0.29 | 4.94 | +0.48 |
| 8 | 3.00 | +0.34 | 0.81 | +0.21 | 3.57 | +0.33 |
| 9 | 1.99 | +0.27 | 0.36 | +0.15 | 2.04 | +0.18 |
| 10 | 1.32 | +0.18 | 0.03 | +0.10 | 1.63 | +0.09 |
| 11 | 0.80 | +0.15 | -0.18 | +0.07 | 1.34 | +0.09 |
| 12 | 0.39 | +0.11 | -0.31 | +0.05 | 0.75 | +0.08 |
| 13 | -0.01 | +0.10 | -0.42 | +0.03 | 0.50 | +0.00 |
| 14 | -0.25 | +0.07 | -0.48 | +0.02 | 0.76 | -0.04 |
| 15 | -0.36 | +0.02 | -0.43 | -0.02 | 0.60 | +0.01 |
| 16 | -0.29 | +0.00 | -0.35 | -0.03 | 0.87 | -0.03 |
| 17 | -0.35 | +0.01 | -0.29 | -0.02 | 0.70 | +0.01 |
| 18 | -0.43 | +0.01 | -0.25 | -0.02 | 0.80 | -0.02 |
| 19 | -0.38 | -0.00 | -0.23 | -0.01 | 0.92 | +0.01 |
| 20 | -0.36 | -0.00 | -0.21 | -0.01 | 0.82 | +0.01 |

Each error is read against the static phase error that the run settles to (-0.36, -0.21 and +0.82 ps), where the pump's net charge is zero. At ss the error passes that value by 0.27 ps at cycle 14 and the step of cycle 14 still has the earlier sign, a one-cycle lag of the size that finding R13 describes, which the agree bench is to measure.

The injection window opens through slvt devices on its opening path, so at ss on the band for 5 GHz it now opens well ahead of the ring's due edge, and the model bench runs its ratio-20 case at ss. The injection range itself stays short of 0.15 of a period at most bands and corners, because the first stage corrects an early edge only in part once it is about a tenth of a period early. SETTLE starts from VCEN, a second preset tap below VPRE, and a REF activity timer in the mux ends a restart's hold when the reference is lost. The model bench takes G on each side of the locked run's steady error, and bandwidth_low and bandwidth_high come from the smaller and the larger. The logic bench passes on the typical parameters refitted by model/fit.py from the tt block runs of this tree (a model bench run outside CI).

![Lock transient at tt, loop bench in the CI run of 9d14670](doc/img/lock_tt.png)

![Tuning curves at tt, dline bench in the CI run of 4aca002](doc/img/tuning_tt.png)

## CI time

The CI run of 9d14670 took 300 CPU-minutes (17978 s of user and system time of the whole of `.ci/run`, from `/usr/bin/time -v`) and 55.5 minutes on 8 cores. That is over the 200 CPU-minutes aimed at, and on a 2-core machine it would take about 150 minutes or more, past CI's 120, so it stands in signoff/pending as `ci_time`. The spec check alone took 47 minutes of wall time. The cause is the pump bench, which now takes 30 to 32 minutes a corner (one thread a run) for its 128 ns first-compare run, against about 1 minute before. The loop bench took 14 to 20 minutes a corner at 20 reference cycles, and the startup bench, with its two new hold runs, 17 to 22 (ngspice's own elapsed totals on a loaded machine).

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
