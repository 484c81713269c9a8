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

RESULTS_TABLE

## Running it

The closed loop at the typical corner, which also writes the lock transient to doc/img/lock_tt.png:

    make loop

The project's tests, which CI runs:

    make test

`make dline` runs the delay-line bench and redraws the tuning curves, `make bench-NAME CORNER=ss` runs any bench at one corner, and `make signoff` runs the whole sign-off.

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
