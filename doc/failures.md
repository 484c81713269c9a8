# Design failures

Each entry is a failure met while building Jurtick, with its cause and the fix.

## Behavioural loop

**The behavioural ring's period moved in steps of 3%.** The stage models switched on hard comparisons, so each edge landed on a time step, and the eight stages quantised the period to about 8 ps. The loop hunted between two steps with errors of about ±40 ps and never settled. The behavioural gates now use a smooth tanh threshold, and the loop then settled to 0.6 ps.

**UP and DN moved 1 ns after the edges.** XSPICE flip-flops default to 1 ns of output delay, and only the clock, set and reset delays had been given. Every digital model in the behavioural blocks now sets its output delays too.

**The loop diverged from a fast start.** With the ring fast by more than the backup delay, the reference arrived after the delayed copy of the ring edge, so injection corrected only part of the error. The rest accumulated from cycle to cycle, and with the control-voltage integrator on top the loop behaved as a second-order loop without a zero and rang into cycle slips. A start slow by about 50 ps falls inside the early half of SEL, where injection corrects the whole error, so the loop bench presets VCTRL on the slow side. The backup delay must stay at least one stage.

**The backup delay loaded the ring.** An RC delay hung directly on ring node N4 took far more current than the stage model could give and changed the ring frequency by 20%. The delayed copy is now taken through a buffer.

**The behavioural pump drove VCTRL below ground.** With the reference stuck low, DN stayed on and the ideal pump current had no compliance, so the ring stopped. The behavioural pump now stops at 50 mV from either rail, as a real pump does.

## Loop bench

**Vectors vanished after the second transient.** ngspice keeps `let` vectors in the plot of the analysis that made them, so pass 2 could not see pass 1's timing. Values carried between passes are now held in `set` variables.

**Injection before the first reference edge moved the ring.** With INJ high from the start, every SEL window before the first reference edge took the backup edge and delayed the ring by one stage, so the reference no longer met the edge found in pass 1. INJ now rises with RSTB, just ahead of the first compared edge.

**A ref-stop pass altered a source that had no PWL.** `alter @V[pwl]` on a DC source did nothing, and both stuck cases measured the same ring. The gate sources are declared as PWL.
