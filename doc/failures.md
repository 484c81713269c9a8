# Design failures

Each entry is a failure met while building Jurtick, with its cause and the fix.

## Delay line

**Code 0 spanned only 9%.** The injection mux sits inside the ring and is not starved, so at the fastest band its fixed delay diluted the tuning. More of each stage's current now goes through the starved path (24-fin sources, 3-fin starved inputs), and dbias has a wider range, which gives 16% at code 0.

**The backup edge raced the reference edge.** Two fast inverters made the delayed copy of the ring input arrive early enough to speed up the injected INP edge, a skew of -1.0 ps. The backup path is now four long inverters, about one stage, and the skew is -0.11 ps.

**Runs stalled with "Timestep too small" at REF or START.** Steps above about 4 ps collapsed near the bench drivers' edges. KLU, gear, itl4, vntol, rshunt and stronger drivers did not cure it. The delay-line decks cap the step at 3 ps. The cause is not found.

**The operating point failed at -40 C.** The mux alone reproduced it, and the delay line and muxskew benches could not run at ff. `.options rshunt=1e10`, as the pump benches had found, lets the operating point converge there.

**Transients stall at -40 C (not fixed).** At ff the dline, loop, refstop and startup runs stop with "Timestep too small" at a node of a bench driver (ref, refb, refs, refsr), often where nothing switches. A 3 ps step cap, rshunt, vntol and a 2 kOhm source impedance on every bench driver each moved the stall to the next node but did not remove it, and one loop probe that passed with the source impedance failed again in the full run. The muxskew bench runs at ff. The cause is not found, and the rows that rest on those benches stand in signoff/pending for ff.

**The ring latches in common mode without START.** From a supply ramp with equal outputs, the four stages held P1 = N1 = 0.66 V and P4 = N4 = 0.03 V with no swing. With START high for 2 ns the ring started at 4.19 GHz. This is the second review's case S2, and the mux now has the START input.

## Pump, PFD and reference

**The pump's replica amplifier lost the currents at the range ends.** Its output sat below the input common mode and both input pairs went into triode, so UP and DN parted by 6.5%. A folded complementary amplifier with low-threshold diode loads tracks VCTRL within 2 mV, and the mismatch is 1.3% at tt.

**The P side switched late.** UPB and DNB came one gate after UP and DN, so a 50 ps error gave 1.48 fC up against 2.53 fC down. Each complement now passes an always-on transmission gate, so the pair crosses together.

**The LEAD latch missed 25 ps errors.** It was set by a short overlap pulse on slow edges. It is now a NAND arbiter on the two flop outputs followed by a NAND set-reset latch.

**The lock window was 47 ps wide.** The delayed path had inverters that the undelayed path lacked. Both paths now pass the same inverters, and the window's edges fall between 30 and 35 ps at every corner.

**Latches without a DC state stalled the PFD bench** when RSTB was released. RSTB low now holds the strobe open and sets the LEAD latch.

## Divider, retime and output buffer

**Two TSPC flops stopped the operating point.** Their dynamic nodes have no path to a rail in one clock phase. The block benches start with `uic` and preset states, and the whole-loop decks start from a supply ramp.

**A start-up glitch counted as a DIVCK edge** and gave a count of 6.7 at ss. The divider was right. The benches count edges only after eight ring cycles plus 0.5 ns.

**The output buffer's rise was 3 ps slower than its fall.** The last stage's P side was widened (60 against 48 fins) and stage 3 skewed, which gives 15.4 and 14.9 ps and 50.1% duty.

## Behavioural loop

**The behavioural ring's period moved in steps of 3%.** The stage models switched on hard comparisons, so each edge landed on a time step, and the eight stages quantised the period to about 8 ps. The loop hunted between two steps with errors of about ±40 ps and never settled. The behavioural gates now use a smooth tanh threshold, and the loop then settled to 0.6 ps.

**UP and DN moved 1 ns after the edges.** XSPICE flip-flops default to 1 ns of output delay, and only the clock, set and reset delays had been given. Every digital model in the behavioural blocks now sets its output delays too.

**The loop diverged from a fast start.** With the ring fast by more than the backup delay, the reference arrived after the delayed copy of the ring edge, so injection corrected only part of the error. The rest accumulated from cycle to cycle, and with the control-voltage integrator on top the loop behaved as a second-order loop without a zero and rang into cycle slips. A start slow by about 50 ps falls inside the early half of SEL, where injection corrects the whole error, so the loop bench presets VCTRL on the slow side. The backup delay must stay at least one stage.

**The backup delay loaded the ring.** An RC delay hung directly on ring node N4 took far more current than the stage model could give and changed the ring frequency by 20%. The delayed copy is now taken through a buffer.

**The behavioural pump drove VCTRL below ground.** With the reference stuck low, DN stayed on and the ideal pump current had no compliance, so the ring stopped. The behavioural pump now stops at 50 mV from either rail, as a real pump does.

## Whole loop

**The whole loop's operating point did not converge.** With the divider, retime and PFD latches together, gmin stepping, source stepping and the transient operating point all failed. The loop decks now ramp both supplies from 0 V over 0.5 ns, where the operating point is trivial, and hold START until 1 ns.

**The loop took 38 s of CPU for each simulated nanosecond.** About a thousand kit devices ran at a fixed 1 ps step. At a 3 ps maximum step the ring's period moved by 0.3% against 1 ps, which the loop absorbs in its control voltage, and the run took under half the time. The whole-loop decks use 3 ps.

**Several nets carried two wire loads.** The flattened wire-load check found IBN, IBP and IREP loaded by both the pump and their source, and TC and four divider nets loaded by both the flop and the divider. One load a net was kept, on the driving side. A later reading found that the check exempted the top cell's ports, so VCTRL, an mdll port, carried loads in both the pump and lpf unseen. The check now rejects a second load on a port too, and lpf's copy was removed.

**VPRE sagged to 0.22 V during start-up.** PRESET hangs the 500 fF loop capacitor on the reference's resistor string, whose Thevenin resistance of about 35 kOhm gives a 17 ns time constant. BIAS lasts 64 ns, so VPRE settles in time, but the start-up bench's ring frequency is measured while it is still settling.

**The loop did not settle in 40 cycles at ss (not fixed).** The loop bench at ss starts 52 ps slow, but the full error is injected only while the reference edge falls between SEL rising and the backup edge. At ss SEL is centred about 17 ps late and the backup edge follows the ring edge by about one unstarved stage, so that range is narrower than the start error. Part of each error then carried into the next cycle, the phase integrated, the error swung out to 153 ps, and it was still -15.6 ps at cycle 40 (loop bench, ss, schematic). Centring SEL in the retime and taking the backup edge from a starved copy of a stage, so that it tracks the ring, would widen that range at every corner.

**The loop bench ran out of time in CI.** With the block benches added, eight runs shared the eight cores, and the loop at tt had not finished after its 30 minutes. The loop bench now has 60 minutes and refstop 45. A faster loop run, or the two shorter runs that the specification allows for the corners, is still to come.

## Loop bench

**Vectors vanished after the second transient.** ngspice keeps `let` vectors in the plot of the analysis that made them, so pass 2 could not see pass 1's timing. Values carried between passes are now held in `set` variables.

**Injection before the first reference edge moved the ring.** With INJ high from the start, every SEL window before the first reference edge took the backup edge and delayed the ring by one stage, so the reference no longer met the edge found in pass 1. INJ now rises with RSTB, just ahead of the first compared edge.

**A ref-stop pass altered a source that had no PWL.** `alter @V[pwl]` on a DC source did nothing, and both stuck cases measured the same ring. The gate sources are declared as PWL.
