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

The control logic (rtl/) starts the loop by itself: it searches the band with the pump off, trims the pump's mismatch, and watches lock and the reference. It is checked in a self-checking Verilator bench closed around a real-number model of every block (model/), which is fitted to block simulations at each corner. In the transistor loop the same RTL runs through ngspice's d_cosim, Verilated, with band and trim written over its register port, so its lock detector and loss-of-reference detector act during the run.

## Results

Every figure below comes from the CI run of commit bb6f7a7: `.ci/run` in a fresh clone with an empty HOME and a copy of the shared folder beside it on 2026-12-25, which ran `make test` (375 passed) and `signoff run signoff/jurtick.toml` on the schematic (every block on transistors, no layout). The run ended SIGNOFF OPEN and `.ci/run` exited 0, since every failed item is in signoff/pending. Only SIGNOFF PASS is signed off. The commits after bb6f7a7 change only the README, the datasheet, the failure notes and the pending list. Each row names its bench and corner.

The whole loop takes the specification's two-run form. The loop bench runs ten reference cycles of the whole MDLL on transistors from the lock point, with the logic through d_cosim, and the settle bench runs the settling from SETTLE's centred start on a behavioural delay line and divider fitted at the corner, with the PFD, pump, filter and logic as in the loop. Each row names its run.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lock on transistors, typical (`lock_typical`) | ≤ 5 ps | **4.19 ps** | | | loop |
| Lock on transistors, every corner (`lock_corners`) | ≤ 5 ps | 4.19 ps | 2.54 ps | 4.93 ps | loop |
| LOCKED and LOR from STATUS at the end (`loop_logic_locked`, `loop_logic_lor`) | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | loop |
| Ring edges a DIVCK period (`loop_count_low`, `loop_count_high`) | exactly 16 | 16 | 16 | 16 | loop |
| VCTRL steps against their error's sign, of those judged (`loop_step_sign`) | 0 | 0 of 9 | 0 of 4 | 0 of 6 | loop |
| Power at 4 GHz (`power`) | ≤ 6 mW (stretch 4 mW) | **0.352 mW** | | | loop |
| Settling from SETTLE's start, last eight compares (`settle_lock`) | ≤ 5 ps | 2.2 ps | 1.1 ps | 1.22 ps | settle |
| State and LOR at the end of the settling run (`settle_logic_state`, `settle_logic_lor`) | LOCK or LOCKED, 0 | LOCK, 0 | LOCK, 0 | LOCK, 0 | settle |
| Model against transistors, 15 ps REF step each way (`model_agreement`) | ≤ 20% | 7.74% | 5.72% | 6.47% | agree |
| Transistor loop bandwidth from the larger root, smaller and larger side (`bandwidth_transistor_low`, `bandwidth_transistor_high`) | 4 to 16 MHz | 2.47 (missed) / 11.89 MHz | 8.69 / 10.70 MHz | 17.55 / 21.01 MHz (missed) | agree |
| Sides of the transistor step run with complex roots (`transistor_complex_roots`) | 0 | 0 | 0 | 1 (missed) | agree |
| Pull-in from the largest band step of each sign (`pull_in`) | ≤ 54 compares | | 7 | | agree |
| Lowest frequency (`range_low`) | ≤ 3.0 GHz | 1.59 GHz | 1.01 GHz | 2.65 GHz | dline |
| Highest frequency (`range_high`) | ≥ 5.0 GHz | 9.03 GHz | 6.513 GHz | 12.30 GHz | dline |
| Least band overlap (`band_overlap`) | ≥ 10% | 88.1% | 71.5% | 93.9% | dline |
| Largest band step over the mean (`band_step`) | ≤ 1.5 | 1.34 | 1.35 | 1.44 | dline |
| Mux leg skew against replicas (`mux_skew`) | ±1.4 ps | 0.19 ps | 0.60 ps | 0.50 ps | muxskew |
| Start from 0 V in common mode (`start_up`) | ≤ 32 ns | 10.4 ns | 9.92 ns | 10.6 ns | startup |
| Ring with the reference stopped (`ref_stop_ring`) | ≥ 1 GHz | 3.2 GHz | 3.31 GHz | 3.12 GHz | startup |
| REF lost inside a restart's hold, last REF edge to the ring's edge (`hold_release`) | ≤ 6 ns | 5.01 ns | 5.13 ns | 5.06 ns | startup |
| WIN for a ±10 ps error with an 80 ps FBG pulse, of VDD (`pfd_window_ring`) | ≥ 0.9 | 1.000 | 1.000 | 1.000 | pfd |
| First compare after 20 parked cycles, of a settled one (`pump_first_compare`) | 90 to 110% | 100.0% | 100.4% | 100.6% | pump_first |
| Charge at the rails over mid-range, lesser of UP at 0.05 V and DN at VDD - 0.05 V (`pump_rails`) | ≥ 0.5 | 0.879 | 0.807 | 0.897 | pump_rails |
| UP to DN mismatch, 0.15 V to VDD - 0.15 V, IREP 20 uA (`pump_match`) | ≤ 5% | 1.32% | 1.95% | 1.96% | pump |
| Injection range early / late at the band nearest 3 GHz (`inject_early_3g`, `inject_late_3g`) | ≥ 0.15 T each | 0.124 / 0.0653 | 0 / 0.121 | 0.148 / 0 | inject |
| Injection range early / late nearest 4 GHz (`inject_early_4g`, `inject_late_4g`) | ≥ 0.15 T each | 0.0998 / 0.111 | 0 / 0.131 | 0.138 / 0 | inject |
| Injection range early / late nearest 5 GHz (`inject_early_5g`, `inject_late_5g`) | ≥ 0.15 T each | 0 / 0.175 | 0 / 0 | 0.107 / 0.0754 | inject |
| Window opening before the first mux input edge at N = 12, 16, 20 (`sel_rise_margin_12/16/20`) | ≥ 10 ps | 89.1, 56.8, 36.2 ps | 75.8, 40.9, 18.6 ps | 85.9, 65.4, 46 ps | select |
| Window closing margin at N = 12, 16, 20 (`sel_fall_margin_12/16/20`) | ≥ 10 ps | 48.4, 31.3, 20 ps | 41.4, 22.3, 11.1 ps | 47.2, 35.7, 25.6 ps | select |
| Ring edges from a restart to the first window (`restart_count_12/16/20`) | exactly N | 12, 16, 20 | 12, 16, 20 | 12, 16, 20 | select |
| Retime setup / hold margin (`retime_setup`, `retime_hold`) | ≥ 0 | 83.2 / 29.7 ps | 70.1 / 33.8 ps | 92 / 26.9 ps | retime |
| Lock from reset (`lock_time`) | ≤ 2 us | 1.76 us | 1.76 us | 1.7 us | model |
| Loop bandwidth from the model, larger root, least and greatest over ratios and signs (`bandwidth_low`, `bandwidth_high`) | 4 to 16 MHz | 7.49 / 12.13 MHz | 7.28 / 10.51 MHz | 16.72 / 28.18 MHz (missed) | model |
| Ratio and sign cases of the model with complex roots (`model_complex_roots`) | 0 | 0 | 0 | 5 (missed) | model |
| Failed checks of the logic bench (`logic_bench`) | 0 | **0** | | | logic |
| Unknown outputs after reset (`logic_reset`) | 0 | **0** | | | logic |

### The loop on transistors with the logic

The logic is brought to LOCK by a short pre-roll on a fast clock with its outputs held, with band and trim written over its register port, and it then runs on REF. VCTRL starts 0.5 mV below the lock point of the earlier loop runs, and the mux releases the ring on a REF edge. Cycle tables of the loop bench: the error at the PFD inputs (FBG less REFG) of each compare and VCTRL after it.

| Cycle | tt error (ps) | tt VCTRL (V) | ss error (ps) | ss VCTRL (V) | ff error (ps) | ff VCTRL (V) |
|---|---|---|---|---|---|---|
| 1 | -9.732 | 0.33687 | -8.119 | 0.27407 | -5.489 | 0.37899 |
| 2 | 3.46 | 0.33615 | 3.89 | 0.27339 | 2.89 | 0.37838 |
| 3 | 4.19 | 0.33624 | 2.54 | 0.27364 | 4.93 | 0.37857 |
| 4 | 3.77 | 0.33636 | 2.15 | 0.27378 | 4.27 | 0.37886 |
| 5 | 3.4 | 0.33647 | 1.78 | 0.27390 | 3.05 | 0.37918 |
| 6 | 3.06 | 0.33657 | 1.5 | 0.27399 | 2.33 | 0.37936 |
| 7 | 2.76 | 0.33664 | 1.31 | 0.27405 | 1.57 | 0.37945 |
| 8 | 2.52 | 0.33670 | 1.15 | 0.27411 | 0.86 | 0.37949 |
| 9 | 2.33 | 0.33675 | 1.01 | 0.27415 | 0.93 | 0.37950 |
| 10 | 2.26 | 0.33677 | 0.91 | 0.27418 | 0.87 | 0.37954 |

Read as a designer reads it, this is not yet a clean first-order decay. The first compare reads the ring early at every corner although it starts a little slow, because the mux releases the ring about 11 ps sooner after its REF edge than an injected edge passes (`start_release`), and that compare's step overshoots to the other side. From there the error falls by about 0.9 a cycle at tt, 0.87 at ss and 0.7 at ff, slower at tt and ss than the 0.8 or so that G gives. The logic's ICP table gives ICP 00 at tt and 10 at ss, where the preset runs of before used 01 and 11, and the trim was nulled at the preset's ICP. At ff the error grows from 2.89 to 4.93 ps after a step of the right sign, which meets lock_corners by only 0.07 ps. In the last landing the ss loop settled near 3 ps with VCTRL falling at small negative errors. The cause was in the PFD: FBG is one ring pulse wide, and its falling edge inside the reset recharged the DN flop's slave through its clock device and stretched DN by about 1.6 ps. The flop's own output now takes the supply end of that stack, and the ss run decays toward 0.9 ps. The 10 ps dead zone that the pfd bench had shown at ss was the filter's centring kick inside its reading window.

With the logic in the loop, WIN was found never to rise at ss: the PFD's window arbiters held their decision only while both clock copies were high, and the ring's FBG pulse, about 105 ps wide at ss, ended before the strobe closed. A window hold latch that closes when either clock falls now holds the decision, and the pfd bench checks it with an 80 ps FBG pulse at every corner.

### The model against the transistors

The agree bench runs the model bench's block runs at the corner in its own folder and fits the model from them, runs the whole transistor loop from lock with the logic, steps REF 15 ps late and back, and runs the model from the same start. The model carries the carry of partial injection, measured in the model bench's ring runs of every lock band for errors of both signs, and G of each sign comes from the pump's slope and that carry together, as a loop with a second pole. Two of its terms were wrong. The carry's errors were read against the REF leg delay at 0.15 V, 8 to 19 ps off the delay at the carry run's own level, so each lock point sat on the flat side of the carry curve. And the pump's charge at zero error changes with the ICP code itself, which the model had scaled from code 01, so at ss its loop settled 5 ps late. Both are now measured where the loop uses them, and the model follows the transistors at every corner: model_agreement reads 7.7, 5.7 and 6.5% at tt, ss and ff (agree bench in this CI run).

The model and the transistor rows now share one definition of the loop's bandwidth. G and c of each sign are fitted to the compares after each 15 ps REF step by least squares on the one-compare prediction d[k+1] = (1 + c − G) d[k] − c d[k−1], the compares of the lock before the step fix the steady error, and the bandwidth is fref·ln(1/|z|)/2π of the larger root of z² − (1 + c − G)z + c = 0. Read this way the step runs of this CI run show two faults. At ff the carry of partial injection is real: the ring-late side fits to G 0.383 and c 0.348, complex roots, so the loop rings there at 21.01 MHz, and the model, with the pump's G of 0.29 to 0.32 at ICP 00 and the measured carry, reads 28.18 MHz with five complex cases. At tt the decay depends on the error's sign. The loop sits at a steady error of +2.21 ps, the deviation to larger errors decays by about 0.78 a compare (G 0.233, 11.89 MHz), and the deviation back toward zero error decays by about 0.93 (G 0.060, 2.47 MHz), so the pump's charge per ps in the loop is about four times smaller near zero error than at +3 to +5 ps, while the pump bench's slope there is even. The single-exponential rows of before read 6.00 and 9.89 MHz on the same kind of run. Both faults stand in signoff/pending (`bandwidth_transistor_low`, `bandwidth_transistor_high`, `transistor_complex_roots`, `model_complex_roots`, `bandwidth_high`). A pump ladder of 7, 10, 20 and 48 units that lowered G at ff met the model there but left the ff pump at about 0.013 fC per ps near lock on transistors, so it was dropped (doc/failures.md).

Pull-in from beyond the injection range now runs on transistors with the logic. The slow start had stopped the ring for half a reference period: its first REF edge came before the injection window opened, cut the ring's edge in the first stage, and the stage then fought its own window tap until REF fell. Every SETTLE now begins with the restart cadence with INJ low and restarts once more with INJ high after the first compare inside WIN. In this CI run the agree bench at ss reaches WIN at compare 5 from the start 4.40% fast and at compare 7 from the start 4.40% slow, on transistors and in the model alike, so `pull_in` reads 7 against 54. The mux's hazard with injection on stays open in signoff/pending (`mux_ref_before_window`).

![Lock transient at tt, loop bench in the CI run of cdcb1ef](doc/img/lock_tt.png)

![Tuning curves at tt, dline bench in the CI run of 4aca002](doc/img/tuning_tt.png)

## CI time

The CI run of bb6f7a7 ran alone on 8 cores. The whole of `.ci/run` took 19644 s of user and system time (327 CPU-minutes, from `/usr/bin/time -v`) and 63.3 minutes, of which the spec check took 3152 s of wall time and the faults check 561 s. The table below was read from /proc every second by a script outside the project, summing the user and system time of every process that worked in a bench's run folder, 19463 CPU-seconds in all. It counts the faults check's runs with their bench, so the model and logic rows include the faulted copies. That is below the 393 CPU-minutes of the run of 928e12f, which shared the machine with another simulation, and over the 290 of the run of 3d6a95c, and it is far over the 150 that today's benches must stay under, so `ci_time` stays in signoff/pending. The largest parts are the transistor loop runs of the agree, startup, loop and settle benches, and the agree bench's ss run includes the two pull-in runs. No cut that keeps every row, corner and figure has been found (doc/failures.md, CPU cuts that failed).

CPU-seconds by bench and corner in the CI run of bb6f7a7, the faults check included:

| Bench | tt | ss | ff |
|---|---|---|---|
| agree | 1564 | 2746 | 1948 |
| startup | 1058 | 944 | 1105 |
| model | 1004 | 773 | 625 |
| loop | 485 | 408 | 646 |
| dline | 382 | 180 | 545 |
| settle | 358 | 342 | 371 |
| pump_first | 272 | 246 | 301 |
| select | 267 | 188 | 352 |
| inject | 227 | 184 | 305 |
| pfd | 196 | 122 | 160 |
| retime | 110 | 109 | 131 |
| divider | 86 | 79 | 94 |
| pump | 64 | 49 | 72 |
| muxskew | 54 | 54 | 69 |
| logic | 59 |  |  |
| pump_rails | 12 | 12 | 11 |

`make pull-in` was not run on 928e12f or on bb6f7a7. On 3d6a95c, beside its CI run (tt and ff, from the largest band step of each sign, the transistor loop and the model from the same start): at tt the fast start (+3.47%) reaches WIN at compare 7 and the slow start (-3.47%) at compare 5, the model the same. At ff the slow start (-1.81%) reaches WIN at compare 3 (model 3), and the fast start (+1.48%) failed: ngspice stopped with "Timestep too small" at 9.41 ns, before its first compare, so the run has no figure. That failure stands in signoff/pending (`pull_in_ff_fast`). On 4efe6cd, before the pull-in with INJ low, the slow start at tt had stopped the ring at its first compare.

The same pull-in runs on commit ef5bf9a, which carries the pump's ICP ladder of 7, 10, 20 and 48 units, the refitted ICP table and the ff trim preset of 15 (the agree bench with AGREE_PULL_IN=1 under signoff sim, as `make pull-in` runs it, each corner on one core): at tt the fast start (+3.47%) reaches WIN at compare 7 and the slow start (−3.47%) at compare 5, the model the same. At ff the slow start (−1.81%) reaches WIN at compare 3 (model 3), and the fast start (+1.48%) stopped once more with "Timestep too small" at 9.41 ns, before its first compare. The agree bench at ss, which runs its pull-in in CI, reaches WIN at compare 5 from +4.40% and 7 from −4.40%, so `pull_in` reads 7. Signoff took no value from the ff run, because the pull-in's stop line counts as a failed command, although the bench went on and printed the step run's figures.

The ff fast start stops where the mux's START latch releases the ring on the third REF edge, with the release nodes slewing at about 0.12 V/ps on 3 ps steps, a step of 3.75e-24 s and no node recorded. PCLK is not the cause. Its falling edges lie 25 fs from REF's there, which forced steps of 2 to 8 fs at 9.3844 ns, but with PCLK moved a sixteenth of a period off REF the run stopped at 9.40985 ns all the same. The unchanged deck, saving only from 8.8 ns and ending at 9.4098 ns, ran past the stop at 9.4095 ns, so the stop depends on the time grid. With a 2 ps cap the same deck ran to its end (1525 s of CPU, run by hand outside signoff) and reached WIN at compare 7, each pumped compare of the right sign and smaller than the one of its kind before (−85, −151, −54.6, −93.3, −38.7, −62.5, −28.7 ps). The agree bench's pull-in runs now take 2 ps steps at ff, and CI's ss pull-in keeps its 3 ps. `make pull-in` has not run with them yet, so `pull_in_ff_fast` stays in signoff/pending. The ladder of 7, 10, 20 and 48 units was not kept (doc/failures.md).

## Running it

The project's tests, which CI runs:

    make test

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | the closed loop on transistors with the logic, ten cycles from lock, and the lock transient in doc/img/lock_tt.png |
| `make pull-in` | the agree bench's pull-in runs at tt and ff, from the largest band step of each sign |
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
