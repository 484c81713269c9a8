# Design failures

Each entry is a failure met while building Jurtick, with its cause and the fix.

## Delay line

**Code 0 spanned only 9%.** The injection mux sits inside the ring and is not starved, so at the fastest band its fixed delay diluted the tuning. More of each stage's current now goes through the starved path (24-fin sources, 3-fin starved inputs), and dbias has a wider range, which gives 16% at code 0.

**The backup edge raced the reference edge.** Two fast inverters made the delayed copy of the ring input arrive early enough to speed up the injected INP edge, a skew of -1.0 ps. The backup path is now four long inverters, about one stage, and the skew is -0.11 ps.

**Runs stalled with "Timestep too small" at REF or START.** Steps above about 4 ps collapsed near the bench drivers' edges. The cause was ngspice's default charge tolerance (chgtol, 1e-14 C), about a hundred times the charge on one of these sub-femtofarad nodes, so the truncation-error check never limited the step and every step ran at its cap. Every transient deck now sets chgtol (1e-17 in block decks, 1e-16 in the whole-loop decks), and the error check sets the step. The delay-line deck still caps the step at 3 ps, because its slowest band at ff stopped at REFS with 5 and 11 ps caps even with chgtol set: a step taken at its cap in a quiet stretch can still span the next edge.

**The band steps were uneven.** At tt the step from code 31 to 32 was 6.6% against a mean of 1.9% in 3 to 5 GHz (a step ratio of 3.5). With a switch off, each small capacitor sat in series with its switch node's 0.15 fF wire load, so bits 0 to 3 switched in 25 to 50% less than their binary share. The capacitors are now sized so the switched-in loads are binary, first from the series formula and then trimmed from the steps measured at tt, ss and ff, and the switch fins follow the capacitor from bit 2 on. An even bank can't go much below a ratio of 1.3, because a fixed step in period is a relative step that falls as 1/f across 3 to 5 GHz.

**The delay-line bench outgrew its time.** All 64 bands took over 20 minutes at ss. The bench now measures codes 0 and 63 and the bands that reach into 3 to 5 GHz, and bands.py checks that no band inside the window was skipped.

**The delay-line bench never started the merged first stage.** START is now released by a latch on the next REF rising edge, and the deck held REF low throughout, so no band was measured. The deck now gives one REF edge after START falls. The latch needs START low for some tens of picoseconds before that edge.

**Band frequencies at the bottom of the range read slow right after a supply ramp.** With the release 0.35 ns after the ramp, band 0 at tt read 6.18 GHz at VCTRL = 0.15 V, against 6.94 and 7.00 GHz with the release at 1 and 2 ns, because the bias at a few microamps settles slowly. The release now waits 1.5 ns.

## Injection mux

**The reference edge depended on the ring's own edge.** In the first merged gate the hold pull-up had the ring input's device in parallel with a three-device enable stack, so the contention that the reference edge met depended on whether the ring edge had come. While SEL is high the pull-up is now one branch through the select complement, the backup and the reference.

**A slow backup ramp pulled stage 1 early.** Two skewed starved elements gave the backup leg's gate a slow ramp, which discharged the stage early in proportion to the reference's lateness. The backup is now one skewed starved element followed by an inverter.

**A shared starving source coupled the two legs.** The disabled ring leg's middle node, precharged while SEL was low, dumped its charge into the source it shared with the reference leg when the ring's edge came during injection. Each leg now has its own starving source.

**The backup delay's MOS loads stopped the operating point at ff.** A 32-fin device with drain, source and bulk on one rail gave a singular matrix at its internal nodes, and the delay-line deck failed its operating point at ff. They are now capacitors of the same gate capacitance at mid-rail (2.0 and 2.3 fF at tt, scaled with cap_scale).

**The replicas missed the legs by 1.6 to 1.8 ps.** With the first stage merged, the ring leg's replica ran ahead of the reference leg's by 1.78, 1.59 and 1.63 ps at tt, ss and ff. A 0.3 fF trim on the ring leg replica's output centres the skew (-0.50 ps at tt and +0.50 ps at ss in muxskew runs outside sign-off). With the MOS loads of the backup delay still in place, the trim capacitor tied to VSS stopped the ff operating point and tied to VDD it did not.

**The select clock on Q1P made the first SEL late.** With the retime flop's gate clock on Q1P, one stage earlier than Q2N, the first SEL after the release came one DIVCK late in the loop deck at tt, ss and ff. The first compared edge then had no FBG, the PFD held UP for 3.7 ns, and VCTRL reached the rail in one cycle. The gate clock is back on Q2N, where the loop at tt started 34.8 ps slow and pulled in. SEL then opens only a few picoseconds before the ring's edge at 4 and 5 GHz, and the injection range stays open (see signoff/pending).

**SEL opened after the ring's due edge at 4 and 5 GHz.** SEL came from the retime flop through a NOR gate with a ring phase, and its delay did not scale with the starved stages: at ss the model bench measured its early side at -37 ps for 5 GHz, and the injection range was 0 on the early side near 4 and 5 GHz at every corner. The window is now made inside the mux from the ring's own taps, SELI = EN (PHOP + PHCN), with an enable EN = SEL INJ that the retime flop (now a plain TSPC flop with a synchronous clear, clocked on Q2N falling) sets a cycle ahead. The ring leg replica has a window of its own on SEL alone, because the band search runs with INJ low and still needs FBG.

**The window opens late on the stage-1 tap at ss (not fixed).** Opened on the stage-1 tap, three stage delays before the due edge, the window loses most of that lead to the tap and its gates at ss on the band for 5 GHz: SELI rose 21 ps after Q1P and 30 ps before the ring's edge, only 0.7 to 1.0 ps before the reference pin's edge (select bench, ss, runs outside sign-off), against 10 ps. Three attempts, none kept: clocking the retime flop one stage earlier (Q1P) gave -2.4 ps, because the enable was not the late signal. Opening on the stage-4 tap, a stage earlier, gave 28.8 ps, but the window then opened while stage 1 was still passing the ring's other edge; with REF high that edge was cut short, and with REF stuck high the ring stopped (startup bench, tt, no CKOUT edge after 7.2 ns). Stage-1 taps of four and six fins gave 9.6 and 14.1 ps, but with six fins the loop at tt had no FBG at its first compare and railed at ss and ff, and the band step at ff rose to 1.54 (sign-off run outside CI). The row stands in signoff/pending.

**The window closed 9.8 ps before the ring's next fall at ss.** The closing tap Q2N drove six fins of each type in the window gate. The device of the closing tap that only holds the gate's output between the two taps' edges is now two fins, and in the complement gate the closing input sits next to the output: 13.3 ps with the window on the stage-4 tap and 12.4 ps on the stage-1 tap (select bench, ss, runs outside sign-off).

**The inject bench's reference pulses overlapped the next window.** Each pulse lasted 0.55 of a ring period, so with the window opening a stage earlier REF was still high when the next cycle's window opened, and that opening injected an edge. In the loop REF has been low for 2 ns when the next window opens, N cycles later. Each bench pulse now falls 0.45 of a period after the ring's own edge.

**Enables next to the output made the early side worse.** Putting the window's enable device between the first stage's output and the ring input's pull-up device, so that the ring input's edge would not load the output, gave 0.093 and 0 early and 0.076 and 0 late at 3 and 4 GHz (inject bench, tt, run outside sign-off). It was not kept. The early side still loses about 2 ps a 20 ps step of earliness near 4 and 5 GHz, and stays in signoff/pending.

**Three mux benches failed their operating point at ff.** With the supply up, gmin stepping, source stepping and the transient operating point all ended in NaN at every node in the inject, select and muxskew decks at ff (the inject deck at the last landing too). These decks now ramp the supply from 0 V over 0.3 ns and start their stimulus at 0.5 ns, as the loop decks do.

**The muxskew bench measured at 0 V.** After the supply ramp it still took its threshold from the supply's first point, which is now 0 V, and read -6.5 ps at ff. It takes the supply's DC value now: 0.069, 0.285 and 0.264 ps at tt, ss and ff (muxskew runs outside sign-off).

**The startup bench's stop run at ff stopped at 33.09 ns** with "Timestep too small" at the reference driver's node refsr, 0.11 ns before its end, long after REF had stopped. Its steps are capped at 2.5 ps now, and it runs through (10.6 ns and 3.11 GHz, startup bench at ff, 651 s of CPU against 645 s).

**The inject bench at ff stopped with "Timestep too small" at REFR.** Its band runs used 4 ps steps; with 3 ps, the cap that the delay-line bench found, they complete.

**The operating point failed at -40 C.** The mux alone reproduced it, and the delay line and muxskew benches could not run at ff. `.options rshunt=1e10`, as the pump benches had found, lets the operating point converge there.

**Transients stalled at -40 C.** At ff the dline, loop, refstop and startup runs stopped with "Timestep too small" at a node of a bench driver, often where nothing switched. A step cap, rshunt, vntol and a source impedance each moved the stall to the next node. The cause is the same default chgtol: at ff one capped step spans a whole edge, Newton fails on the BSIM-CMG cards, and the node named is only the one with the largest error. With chgtol set, the delay-line and startup benches complete at ff (sign-off run of 9cc49ef). The loop bench at ff, at chgtol 1e-16, still stopped at 47 ns at the reference driver's node refsr. That driver gated a pulse through a behavioural min(), whose kink stalled the step; it is now a pulse source with a held source in series, and the loop at ff runs through (loop bench, ff, 13 cycles, run outside sign-off).

**The ring latches in common mode without START.** From a supply ramp with equal outputs, the four stages held P1 = N1 = 0.66 V and P4 = N4 = 0.03 V with no swing. With START high for 2 ns the ring started at 4.19 GHz. This is the second review's case S2, and the mux now has the START input.

**The injection window opened after the reference edge at ss on the fast bands.** The window opened on the stage-1 tap through the tap inverter, the OAI and the eight-fin driver, unstarved rvt gates of fixed delay racing three stage delays that shrink with the period. At ss on the band for 5 GHz the select bench gave 1.0 ps of opening margin at N = 20, and the inject bench corrected no early reference edge. Every device that the opening edge passes is now slvt (both stage-1 taps, the OAI's and AOI's opening stacks, the drivers' opening devices and the same devices of the replica's window), and the closing devices stay rvt. The taps carry a single fin on their other edge, so the ring node sees less gate charge than before. The opening margin at N = 20 is now 18.6 ps at ss, 36.2 ps at tt and 46.0 ps at ff (select bench in the CI run of 9d14670), met, but the model bench's ring run at ss on band 3 reads the opening only 10.1 ps ahead of the due edge, short of the 0.15 T budget.

**A reference lost inside a restart's hold stopped the ring.** The start flop released the ring only on a REF rising edge, and the REF-clocked logic that would lower START had stopped too, so DIVCK and the loss-of-reference detector stopped with it. A REF activity timer in the mux now sets RUN once REF has held either level for about 3 ns, whatever START is. A first timer fired during the supply ramp, because the ramp coupled its count nodes half way up through the detector gates, so each leg is now armed by the first REF level that clears it. A later version loaded REF with four more fins and moved the select margins by up to 1 ps, so the timer takes REF from the start latch's clock inverter.

**The mux release on the injected edge's path moved the model at ss.** Releasing the held ring through stage 1's reference leg, with the window forced open and the split passing REF, brought the release within 1.08 and 1.13 ps of an injected edge at tt and ss (2.15 ps at ff) on its branch. With it the model bench at ss stopped on CAL_FAIL at 1.66 us in ratio 20's slow start, and the typical fit regenerated from its tt block runs made the logic bench's beyond-fastest-band case at ratio 20 lock at 0.572 V (21 failed checks). Its ring, window and carry runs moved with the release. The branch is kept apart until the model's fit of the new release is mended.

## Pump, PFD and reference

**The pump's replica amplifier lost the currents at the range ends.** Its output sat below the input common mode and both input pairs went into triode, so UP and DN parted by 6.5%. A folded complementary amplifier with low-threshold diode loads tracks VCTRL within 2 mV, and the mismatch is 1.3% at tt.

**The P side switched late.** UPB and DNB came one gate after UP and DN, so a 50 ps error gave 1.48 fC up against 2.53 fC down. Each complement now passes an always-on transmission gate, so the pair crosses together.

**The LEAD latch missed 25 ps errors.** It was set by a short overlap pulse on slow edges. It is now a NAND arbiter on the two flop outputs followed by a NAND set-reset latch.

**The lock window was 47 ps wide.** The delayed path had inverters that the undelayed path lacked. Both paths now pass the same inverters, and the window's edges fall between 30 and 35 ps at every corner.

**Latches without a DC state stalled the PFD bench** when RSTB was released. RSTB low now holds the strobe open and sets the LEAD latch.

**The PFD input paths spread 1.6 ps at ss.** With 10 mV of threshold sigma on every PFD device, the REFG-to-FBG delay difference had a sigma of 1.62 ps over 30 seeds of the PFD alone at ss, more than the 1.1 ps estimated, and the slave's AOI21 NMOS and its NOR's series PMOS dominated. The input paths are now built of repeated units (2, 4, 6 and 6 along the path), which gave 0.44 ps in the same 30-seed run. That run was a script outside the project, so the figure is not a bench figure yet.

**Every pump enable started with six cycles of net UP charge.** EN low grounded VBN and pulled IREP to VDD, so after each enable the replica amplifier slewed its 200 fF reservoir from 0 V at about 20 mV/ns. Meanwhile the N sources sank only part of what the P sources gave, and a loop start 8 ps slow swung to -46 ps at tt and -74 ps at ss. Parking now opens each switch path between its bias and the switch and holds the switch side at the off rail, so the bias, the amplifier and both reservoirs keep their operating point. The amplifier was scaled by four so it settles within two reference cycles of power-up, because output mirrors of 1:4 alone rang at ff. A first version put the enable switch on the gate side, and its charge sharing gave UP 1.5 ps more than DN. The first compare after 20 parked cycles now carries 100.4% (tt), 100.2% (ss) and 100.5% (ff) of a settled one (pump bench in the CI run of 9d14670).

**The pump had no DN current at the top rail.** The replica amplifier matched DN to the P replica with its drain at VCTRL, and near VDD that replica sources nothing. The reference now switches to VHI = 0.8 VDD once VCTRL passes it, so DN at VDD - 0.05 V is 0.88, 0.81 and 0.90 of mid-range at tt, ss and ff. When the comparator shared VHI's divider the circuit had a second DC state with both switches half on, so the comparator has a divider of its own.

**A one-cycle VCEN preset could not settle.** The string's 35 kOhm Thevenin resistance and C_f give a time constant of 16 to 32 ns, several reference cycles. A 14 fF capacitor from VCTRL to a plate that follows PRESET now moves VCTRL by the tap spacing as PRESET falls, and the CENTRE switch only holds it. VCTRL is within 0.7 mV of VCEN 1 ns later at tt, ss and ff (a settle deck outside the benches). A first plate driven from a latch had a metastable operating point with PRESET and CENTRE both low, and it stopped the model bench's pump run at tt and ff, so the plate follows PRESET through one inverter.

**No single tap spacing is half a band step at every corner (not mended).** Half a step is 0.6% at ff to 3% at ss, and the 4 kOhm spacing gives 1.1% to 2.0%. It stands in signoff/pending as centre_step.

**The PFD supply was read over the rising edges only.** pfd_supply_ua integrated the PFD's supply from 0.95 to 2.15 ns and divided by the 4 ns period, leaving out the charge drawn at the falling clock edges. It read 7.47 uA at tt against 9.86 uA over a whole period, and its known-answer test found it. The charge is now taken over a whole reference period.

**The pump bench's reset source came back at 100 ns.** The PFD reset pulse re-asserted RSTB at 100 ns, which the old 3 ns runs never reached. The 128 ns first-compare run did, and the measurement's sign check caught it.

**The pump bench took half an hour a corner.** Its 128 ns first-compare run shared the deck with the static, pulsed and rail pumps, so each of its steps solved five pumps, five irefs and three PFDs, and the whole of CI took 300 CPU-minutes. The run now has a deck of its own (bench pump_first) with only the two enabled pumps, their irefs and PFDs, and takes about 6 minutes a corner at the same 10 ps step cap, and the rest of the pump deck 3 to 4. Once split, the pump deck's DN sweep at ff lost its operating point in the PFD's reset node by every stepping method, so that deck now skips the plain Newton pass and steps gmin finely, as the dline deck does. A 25 ps cap on the first-compare run saved little and moved its figure by 2%.

**WIN never rose in the transistor loop at ss.** With the logic in the loop, the lock detector never counted at ss, although every compare was within 2.7 to 8 ps. The window arbiters, cross-coupled NANDs on the two clock copies, hold their decision only while both copies are high, and the WIN latch stays open until the PFD's reset has ended plus about three gates. The ring's FBG pulse is about 105 ps wide at ss (94 at tt, 82 at ff), so FBG fell while the latch was still open and WIN was latched low. A PFD-alone deck at ss with a 3 ps error gave WIN 0 V with a 105 ps FBG pulse and 0.665 V with a 1.99 ns one. The pfd bench drove FBG with long pulses, so it never saw this, and the settling run on the behavioural delay line passed because the model's FBG lasts half a period. A window hold latch between the arbiters and the strobe, transparent while both clocks are at the same level and closed when either falls, now holds the decision, and the pfd bench has a case with an 80 ps FBG pulse at every corner.

**A ring-width FBG stretched DN in the loop.** In the loop, DN ran 1.7 to 2.7 ps longer than the error between REFG and FBG gave, while the block benches, whose clocks are wide, read within 0.6 ps. FBG is one ring pulse wide (about 105 ps at ss), so its falling edge reaches the DN flop about 15 ps into the reset, and through the clock's P device at the supply it recharged the slave's stack node against RST. The DN side took about 20% more charge a picosecond, and the ss loop settled near +3 ps with VCTRL falling at a small negative error. Swapping the slave's inputs left a 1.5 ps stretch, and a keeper on the stack node 1.0 ps. The flop's own output now takes the supply end of the slave's P stack in both flops, and a 105 ps FBG gives -0.003 fC at zero error against -0.005 fC with wide clocks. The loop at ss now settles at 0.17 ps, and lock_corners at ff reads 4.99 ps (loop bench, signoff sim on a8b2603). No block bench yet measures the charge with a ring-width FBG (`pfd_ring_charge` in the pending list).

**The pfd bench's 10 ps dead zone at ss was the bench's own.** The deck released PRESET at 0.6 ns, and the filter's centring kick was still moving VCTRL by 0.5 to 0.8 mV when the reading began at 0.95 ns. PRESET is now released at 0.2 ns. The deck's deadzone_ps still reads 10 at ss, because it counts an offset over 3 ps as dead zone, and at trim 32 and ICP 01 the offset is -3.6 ps, which the trim removes.

**A lower pump current for ff's bands met the model and missed on transistors.** With the ICP ladder a step lower (code 00 at half the old lowest current) the model bench's bandwidth_high at ff read 11.43 MHz, but the agree bench's transistor loop at ff read 3.32 MHz for its smaller G, under the 4 MHz of bandwidth_transistor_low. At the small code the pump's fixed charge at zero error does not scale with ICP, and near lock the VCTRL steps shrank to 0.03 to 0.05 mV a compare and took the wrong sign for errors of +2.3 to +4 ps. Code 00 at 34 units with the trim renulled met both transistor rows (4.86 and 5.09 MHz) but stopped the model bench's step-response check at ratio 12. Neither was kept, because the transistors at the old code already read 9.38 and 11.98 MHz, and the model's carry at ff, which the transistor step does not show, is what reads high.

**The ladder of 7, 10, 20 and 48 units met the model and left the ff loop without gain near lock.** With code 00 at 48 units and the ICP table refit, the model bench met both bandwidth rows with real roots at every corner. On transistors at ff (agree bench, band 47, ICP 00, TRIM 15) the compares after the step back held between −0.8 and −1.9 ps with VCTRL steps of 0 to +0.01 mV, so the fit read the early side as G 1.135 (31.98 MHz) and step_error_pct rose to 16.0. A pump run at that lock point gives only about 0.013 fC/ps at code 00, with about 0.007 fC of scatter between neighbouring errors, so a disturbance of 0.01 fC a compare is worth about a picosecond there. This is the symptom of the earlier half-current ladder again, now read on the two-root fit. The row stays open (signoff/pending, bandwidth_high attempt 5).

**The transistor loop at tt corrects toward zero error four times more slowly than away from it.** Read on the two-root fit with the steady error fixed by the lock before the step, the agree bench's step run at tt (CI run of 928e12f) sits at +2.21 ps, decays by about 0.78 a compare after REF steps 15 ps late (G 0.233) and by about 0.93 after the step back (G 0.060), where the raw error at the PFD is 0.06 to 0.56 ps and VCTRL moves by only 0.03 to 0.05 mV a compare. The pump bench's slope at 0.35 V is even with long pulses, so the likeliest cause is the PFD and pump's charge with a ring-width FBG pulse near zero error, which no block bench measures yet. Not mended in this landing (signoff/pending, bandwidth_transistor_low and pfd_ring_charge).

**The two-root fit leaves the steady error loose on short decays.** At tt (ICP 01, TRIM 30) the agree bench's fit shares one steady error between the late and the early decay, five predictions each, and it chose 1.94 ps, which reads the early side at G 0.070 (2.91 MHz, under the 4 MHz row) and the late side at 0.201. Any steady error from 1.2 to 1.94 ps fits the compares within 0.01 ps rms, and across that span the early G runs from 0.131 to 0.070 and the late G from 0.151 to 0.202. The VCTRL steps, which must vanish at the steady error, cross zero at about 1.2 ps on one line through both sides (1.5 to 1.6 ps on each side alone, from steps rounded to 0.01 mV). The pump at that lock point is smooth through its zero at 1.7 ps with long and with ring-width FBG pulses. So the row at tt was decided by how the steady error was fixed. The fit now takes the compares of the lock before the first step into the side they lie on, so a still lock fixes the steady error and a settling one adds a decay of its own.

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

**The loop did not settle in 40 cycles at ss (fixed later).** The loop bench at ss starts 52 ps slow, but the full error is injected only while the reference edge falls between SEL rising and the backup edge. At ss SEL is centred about 17 ps late and the backup edge follows the ring edge by about one unstarved stage, so that range is narrower than the start error. Part of each error then carried into the next cycle, the phase integrated, the error swung out to 153 ps, and it was still -15.6 ps at cycle 40 (loop bench, ss, schematic). Centring SEL in the retime and taking the backup edge from a starved copy of a stage, so that it tracks the ring, would widen that range at every corner. With the backup edge starved and the window made from the ring's taps, the loop at ss now starts 4 ps slow, swings to -74 ps and settles to 2.19 ps in 20 cycles (pre-landing sign-off run).

**The loop bench ran out of time in CI.** With the block benches added, eight runs shared the eight cores, and the loop at tt had not finished after its 30 minutes. The loop bench now has 60 minutes and refstop 45. A faster loop run, or the two shorter runs that the specification allows for the corners, is still to come.

**Saved vectors were lost at the first reset.** ngspice drops a control block's `save` at `reset` and `delete all`, so the startup deck's reference-stop and hold runs kept every node of the loop (835 MB resident). The list is a `.save` card now, in the pfd deck too. A 5 ps cap on the reference-stop runs cut a third of their time at tt but stopped at ff at 1.57 ns with "Timestep too small" at refsr, so they stay at 2.5 ps.

**The startup deck waited forever on a stopped run.** The start-up and hold runs pause every 0.2 ns and resume until DIVCK's edges have come, but a run that has stopped with "Timestep too small" stays at its last time point whatever resume is asked, so the deck never ended. It was seen on a trial start-up run at ff on the loop without its PFD, which stopped at 9.61 ns and was not kept. Both loops now end once a resume brings no new time point, and the figure then fails.

## Loop bench

**Vectors vanished after the second transient.** ngspice keeps `let` vectors in the plot of the analysis that made them, so pass 2 could not see pass 1's timing. Values carried between passes are now held in `set` variables.

**Injection before the first reference edge moved the ring.** With INJ high from the start, every SEL window before the first reference edge took the backup edge and delayed the ring by one stage, so the reference no longer met the edge found in pass 1. INJ now rises with RSTB, just ahead of the first compared edge.

**A ref-stop pass altered a source that had no PWL.** `alter @V[pwl]` on a DC source did nothing, and both stuck cases measured the same ring. The gate sources are declared as PWL.

**The first compared edge came without FBG.** With the select clock on Q1P the first SEL after the release was one DIVCK late, the PFD held UP for a whole cycle, and VCTRL went to the top rail in one cycle. The tri-state PFD then paired each REFG with the next FBG, so the loop never came back. The select clock is back on Q2N. A way back from a railed VCTRL is the logic's ring restart, which the loop does not carry yet.

**Loop presets went stale when the bank was resized.** At ss band 10 ran the ring so slow that VCTRL railed. Bands now come from the delay-line runs and lock voltages from the loop's own runs.

**A power-up REFG edge was counted as a compared cycle** and read as a -1016 ps start error. The lock measurement now counts REFG edges after the release edge.

**An early ring edge reads as late.** At ss SEL rose only 4 ps before the ring's edge, so FBG was gated and the pump pushed the wrong way for five cycles before the loop settled.

**Thirteen cycles judged the overshoot.** Cut to 13 reference cycles to save CPU, the loop bench took its worst error over cycles 6 to 13, while the loop from a slow start swings out to several times its first compared error at cycles 5 and 6 and settles by cycle 10 to 12: 44.2 ps at tt and 95 ps at ss, against 0.33 and -1.73 ps at cycle 13 (loop bench runs outside sign-off). The bench is back at 20 cycles, eight judged.

**A powered start failed at ff.** Starting the loop and startup decks from the operating point with the supply up, to save the ramp, failed the operating point at ff in both. They ramp from 0 V again.

**The loop bench's cost moved to its settling run.** The loop takes the specification's two-run form: ten transistor cycles from lock with the logic through d_cosim (7 to 10 CPU-minutes a corner), and a settling run on a behavioural delay line and divider fitted at the corner. The ss settling run lost FBG at compare 14 (3703 ps), where a REF edge just after the due edge was taken as already high when the window opened. A 20 ps bench tick hid it at about four times the CPU. The cause was d_cosim learning of the model's edges late (see the settling run's moved edges below). At chgtol 1e-16 the settling run stopped at ff with "Timestep too small", so it runs at 1e-17.

**The logic's ICP table is not the preset's.** With band and trim written through the register block, the logic picks ICP 0 at tt and 2 at ss, where the loop decks' presets had 1 and 3, and the trim was nulled at the preset's ICP. So the transistor run at tt decays only about 0.9 a cycle and is still 2.1 ps off at compare 10, and the settling runs settle at +1.2 to +1.8 ps. At ff the first compare reads short (`start_release`), its step takes VCTRL 0.6 mV below the start, and the error peaks at 5.1 ps at compare 3 against the 5 ps of lock_corners.

## Logic

**LOCK never fired once WIN had held through the trim.** The WIN run counter saturated at 127 and was not cleared on entering LOCK, and LOCK compared it for equality. It is now cleared on every state entry and compared with `>=`.

**SETTLE released the PFD before the restart's REF edge.** That edge had no ring edge to pair with, so it gave a 4 ns UP pulse. The PFD now stays cleared through it, and a search vote takes three reference cycles.

**An end code set CAL_FAIL while the loop was still pulling in** from VPRE (tt fit, ratio 12). Pull-in on an end band rang, because phase piled up outside the injection range. SETTLE now restarts the ring every four cycles until the first compare after a restart is inside WIN, and its retries keep pumping.

**BIAS on band 32 never saw three DIVCK edges in 16 cycles on a ring at 0.3 times its speed.** BIAS now runs on band 0.

**Loss of reference would never clear while DIVCK ran more than twice as fast as REF.** The release now counts DIVCK periods in which REF moved.

**A search vote read a ring about twice too fast as slow.** At ratio 12 with the ring 1.88 times faster than typical (logic bench, case beyond_slowest_band_ratio_12, typical fit), band 32 ran twelve ring periods in 1995 ps. The PFD is let go half a cycle after the release, so it missed that edge. The second edge, pushed out by the backup edge, came 64 ps after the compared REF edge, so the SAR walked to the fast side and the start ended in CAL_FAIL on band 31. Each vote now counts DIVCK falls from the REF edge before the release to the compared one, and two falls make the vote fast whatever LEAD says. The logic bench passes with 0 failures (logic bench run on commit 1c534ec).

**The end-band case missed on the refitted typical parameters.** Band 0's fitted period flattens above 0.51 V (it changes 0.25% from 0.51 to 0.55 V), so the bench's eight halvings of the ring speed, each 0.47%, left the last lock 41 mV from the end of the range. The case now halves ten times. Band 0 is measured at one control level only, so its fit near the top is an extrapolation.

**A register clock at eight or sixteen reference periods held the loop in reset.** The register block sampled a 3-bit Gray count of REF on pclk and read REF as lost after 16 samples without a change, and that flag held the sequencer in reset. With pclk at 32 ns in phase with REF, at 32.05 ns or at 64 ns, every sample (or nearly every one) saw the same count, so the loop never left state 0, and because only pclk could clear the flag, a pclk that stopped while REF was lost kept the sequencer in reset after REF came back. The logic bench had run pclk at 10.3 ns alone. With cases at those three rates and with pclk stopped while REF is lost, it failed 16 checks (logic bench on commit 0e0c950). REF activity now crosses as a ping that REF sends back, so no ratio can alias it, and REF itself releases the reset that a loss seen on pclk asserts. The logic bench then passed with 0 failures (logic bench in the CI run named in the README).

## Model

**A ring fit linear in the bank's nominal capacitors left 2 to 3% error**, because the small bits act smaller than their capacitors. A fitted switch load per bit brings the lock bands within 0.12% at every corner.

**The ring fit followed its cubic out past the control range**, so band 63 locked near 0 V and band 0 stopped gaining speed near 0.49 V. The period is now held at its values at 0.15 V and VDD - 0.15 V.

**The end bands, measured at one voltage, bent the fit** and distorted K_rel at the lock point. They now weigh 0.1.

**A one-way step response read G about 6% off** the small-signal figure, because the trimmed pump's two sides differ. The check averages a step each way.

**The mux check fired after REF stops and frequency steps.** "Every injected edge in lock is REF" is now "a REF edge inside WIN while LOCKED must be injected".

**The model bench's ring deck never started the merged first stage**, because the START latch needs more than 30 ps before REF rises. The ring is released at 300 ps. At ff its operating point failed at VCTRL = 0.15 V and is solved at mid-range.

**Model lock runs from a slow start ran out of band at ss.** The worst slow start slowed the ring by a band step as SETTLE began with VCTRL still at VPRE, so band 8 had to run 4.8% faster than at VPRE with 4.4% of range left. VCTRL ran to the rail and the error grew to about 715 ps, where the pump had been measured only out to 200 ps, and a second search ended on band 6 at 2.22 us. SETTLE now starts from VCEN, the worst starts are the larger adjacent band step of each sign from the corner's ring fit, and the pump's charge is measured out to 1 ns. The case locks on band 8 in 1.74 us.

**The REF leg's delay was read on the releasing edge.** The model bench took REF to REFG from the edge that releases the held ring, where the REF leg replica's ring inputs are held, and read 124 ps at ss against 111 ps with the ring running. So the window's opening looked about 13 ps later than it is, and the ratio-20 run at ss stopped on the mux check. The ring deck now has a second REF edge with the ring running and INJ low, and both the REF leg and the split are taken there.

**The model's self-timed release fired in every hold.** In Verilator, `always @(ref_clk)` kept the REF edge's time at 0. The time is now taken on both edges.

**The model had no carry of partial injection.** The model bench's ring runs now measure where an injected edge lands against REF for errors of each sign in every lock band, and the model's mux injects at REF plus that offset. Near zero error the slope is small at tt, late edges are overcorrected at ss (c of -0.1 to -0.26), and at ff early edges are taken only in part (c of 0.23 to 0.34 at bands 47 and 63). A loop with such a carry has a second pole, and at ff it rings inside an envelope that shrinks by the square root of c a cycle whatever the ICP, so the model's bandwidth_high at ff reads 29.5 MHz with ICP 00 already in use. The agree bench's transistor run at ff reads 9.9 and 13.6 MHz from its two decays.

**The slow pull-in start stopped the ring for half a reference period.** The count was right: TC and SEL came ahead of the ring's 16th edge as planned. The REF edge at the first compare came 152 ps ahead of the ring's edge at the first stage, 50 ps before the window opened. The window opened 14 ps after the ring's previous edge had passed stage 1, and with REF already high the reference leg pulled that output back, a 24 ps pulse that stage 2 never followed. Each later attempt of stage 1 to rise reopened its own window through the stage-1 tap, and the ring stood still for 1.93 ns until REF fell. FBG then came 2 ns after REFG, every later window sat on REF's falling edge, and VCTRL ran to the rail (copy of the agree bench's slow pull-in deck at tt, 4efe6cd). Every SETTLE now begins with the restart cadence with INJ low, and it restarts once more with INJ high after the first compare inside WIN. The slow start at tt then reads 98.1 ps first and reaches WIN at compare 5 (model 5), and the fast start at compare 7 (model 7), from the agree bench's pull-in runs at tt on the pullslip branch. At ss, from deck copies outside the bench, the slow start reaches WIN at compare 7 and the fast start at compare 5. The hazard itself stays in the mux (pending row mux_ref_before_window).

**The 5% loss-of-lock step of the logic bench sat on the LOL threshold.** It gave 7 or 8 WIN lows in 16, depending on how long the earlier cases had run, so the step now lands on a REF edge.

**The model bench's step-response check failed at ss after the PFD's window latch.** The late step of ratio 12 decayed across zero to a steady error of -0.8 ps, and past zero the pump and the carry take the early side's gain, so the fit over the whole decay read 8.45 MHz against 7.57 from the late side's slopes. The fit now ends where the error changes sign, and the model bench at ss gives lock_time 1.76 us and bandwidth 6.63 to 8.81 MHz (signoff sim on 9325d8d).

**The model's lock point at ss sat 5 ps late.** The model scaled the whole ICP 01 pump table by each code's DC gain and moved it with the trim over the PFD's full reset pulse. Pump runs at the loop's codes showed that the charge of a compare at zero error changes with the code itself: -0.02, 0.06, 0.23 and 0.52 fC over ICP 00 to 11 at ss, against 0.05 to 0.12 fC scaled. At ICP 10 and TRIM 39 the pump nulls at about 0 ps, where the model said +5 ps. The trim also moves that charge over only part of the DN pulse, 72 of 96 ps at ss and 48 of 69 ps at tt. The model bench now measures a zero-error compare at each code and at TRIM 63, and the model takes both terms from it. Its steady error at ss fell from +5.1 to +0.3 ps against 0.17 ps on transistors (agree bench at ss on the ssmodel branch). Model trims 34 to 39 had not helped because the error was in the ICP term.

**Window and carry runs below VPRE fixed the ss step run and broke ff.** With the steady error right but the carry still on the old REF leg delay, the model's error rang after the step back at ss. The carry was measured 60 mV above VPRE, about 80 mV over the loop's lock point, with a slope of -0.23 about zero error, against -0.10 at 60 mV below VPRE and -0.08 from the transistor step run. Spacing the carry edges eight ring periods apart in place of two left the slope as steep. With both runs below VPRE the agree bench at ss met its limits (7.1%, 8.14 and 9.13 MHz), but the model bench at ff then stopped on its step-response check at ratio 12, as band 63's carry grew to 0.42 early, and the logic bench's loss-of-lock case missed. The change was not kept (branch ssmodel-carry-level).

**The carry's errors were read against the REF leg delay of another control voltage.** The model bench took REF to REFG on the ring deck's second REF edge, at 0.15 V. The REF leg replica is starved like the ring, so its delay follows VCTRL. At ff it is 56 ps there and 47 to 48 ps at the carry run's level, at tt 80 to 84 against 66, and at ss 108 to 111 against 92. Every carry error was therefore read 8 to 19 ps early, and each lock point sat on the flat side of the curve, so the model's carry at ff looked about twice what the transistors showed when it was in fact too small. The carry run now takes the delay on its own two acquiring edges. The agree bench's transistor step run at ff then follows the model's carry. Predicted one compare at a time from the previous error and VCTRL, its compares miss by 0.18 ps rms with the new curve, 0.78 with the old one and 1.73 with no carry, and a least-squares fit to them gives a carry of 0.29. The model bench at ff now reads bandwidth_high 28.7 MHz, and the agree bench's step error at ff falls from 13.5 to 8.1% (model and agree benches at ff on the ffmodel branch). The transistor decays fitted as single exponentials (G 0.21 and 0.26) read low because the second pole bends them.

**Tried and not kept for the carry.** Reading the error at each carry edge's own REFG edge made the model bench at ff stop on its step-response check at ratio 20 (22.38 against 26.52 MHz). The replica's delay grows by up to 1.8 ps on late edges two periods after a REF pulse, and that curve predicts the transistor compares only to 0.32 ps rms. Carry edges sixteen ring periods apart with REF at half duty (band 52, ff) gave slopes of 0.31, 0.27 and 0.16 against 0.28, 0.16 and 0.06 two periods apart, so the loop's spacing does not shrink the carry.

**The model's ring levels are read before the ring settles.** Each level's period is taken about two periods after its VCTRL step, while the period settles over four to five, so a level's period depends on its length by up to 0.9% (band 13 at tt, 215.3 against 213.3 ps), and the first lock band at tt and ss is rerun twice (164 and 115 s of CPU). Longer levels would remove both, at the cost of a refit at every corner, and are not done yet.

**CPU cuts that failed.** A 5 ps cap on the startup bench's runs from the lock point stopped the stop-low run at 24.72 ns with "Timestep too small" at tt, and one 16-period span of the stop-high run read 3807 ps (4.20 against 4.83 GHz); at a 2 ps cap that figure reads 4.787 GHz, so it carries about 1% of step noise. KLU ran a stop run 9% slower than the default solver. A 6 ps cap on the model's ring runs saved nothing, since their step is set by the truncation error (median 1.6 ps). A triangle bench tick in the settling run cost a quarter less CPU but failed the known-answer test at the settling run's steps (-52 ps against -0.54 ps), as did a digital oscillator tick. An agree step run of 17 compares moved G at ff by 0.10, because the step then lands on the start's own transient, and was not kept. The settle bench's ring fit now skips the carry run, which only the model's fit reads, and starts at the length it always repeated at, 519 to 574 CPU-s a corner against 683 to 753 with identical fit files. On the loop bench's tt deck cut to 8 ns (outside the benches), Gear integration took 23% more CPU than trapezoidal (1477 against 513 rejected time points), a 5 ps cap in place of 3 ps saved 4%, and xtrtol 10 in place of 7 saved 14%, with its figures not compared, so none was kept. The startup bench's start-up and hold runs without the PFD, whose pump is parked there, saved 3.6% at tt (1246 against 1292 CPU-s side by side), but they need a second top-level netlist that must follow every change of the first, so that was not kept either.

**The settling run moved model edges at ss.** The settle bench stopped at ss in the CI run of 4efe6cd with an edge moved by 1.10 ps. d_cosim runs the Verilated delay line to the end of every accepted step, but after an input inside a step it leaves the model at that input until the next step. VCTRL's bits change inside steps while VCTRL moves after each compare, and at ss a bit changed 0.2 ps before FBG's falling edge. d_cosim learned of that edge only after SPICE had passed it, and with a 1 ps delay it put the edge 1 ps after the step's end, 2.1 ps late. The bench read the logged delay (-1.06 ps) as the move, which always understates it by 1 ps. The model's d_cosim delay is now twice the run's 10 ps step cap, so every edge lands at its own time plus 20 ps, REFG and FBG alike. A delay equal to the cap lost a REFG edge in a ring deck with a fast VCTRL ripple. The bench tick is gone, and the settling run now takes 250, 290 and 358 CPU-s at ss, tt and ff, against about 630 to 640 before, with lock_error 1.11, 2.29 and 1.22 ps (settle bench, signoff sim on the settless branch).

**Band frequencies at the top of the range read slow in the fastest bands.** The delay-line bench measured the top of the range from 1.2 periods after the control step, 0.24 ns in the bands near 5 GHz. After the step, the period takes 0.40 to 0.51 ns (ff to ss) to come within 0.05% of its settled value, so these bands read up to 1% slow at ss and 0.15% at tt and ff. That took 1.5 points off the least overlap at ss and put range_high 0.13 to 0.28% low. The period at the top is now measured from 0.5 ns after the step, or 1.2 periods in slower bands (dline bench at tt, ss and ff on the dcost branch: overlap at ss 69.97 to 71.51%, fmax 6.4945 to 6.5127 GHz at ss).

**meas integ misread the pump's compare charge.** ngspice's meas integ applies Simpson's rules wherever consecutive steps are equal. After each compare the solver leaves the pump's output current flipping sign from one 10 ps step to the next (about 0.13 uA at tt, 1 to 3 uA at ff). This adds no charge, but Simpson's weights read it as charge, so a settled compare at ff read 1.5% high and the first-compare figure read from 97.9 to 100.6% depending on which settled compare it was taken against. This was likely why a 25 ps cap had moved the figure by 2%. The first-compare measurement now takes the trapezoidal sum. The pump pulse and PFD compare measurements still use meas integ.

**The first-compare run paid for both pumps at every edge.** Side by side, each pump took the small steps of the other's edges (16 ns of both cost 84 CPU-s at tt against 27 for one). The two errors now run one after the other, and the settled compare is the sixth. A corner costs 355, 325 and 241 CPU-s at tt, ff and ss against 664, 587 and 392, with pump_first_compare at 100.05, 100.58 and 100.44% (pump_first bench on the pcost branch). The rail run left the pump deck too (bench pump_rails). Read against each settled compare of one run in turn, the first-compare figure spans 0.27 to 0.46 points, so a change of step pattern alone moves it by that much.

