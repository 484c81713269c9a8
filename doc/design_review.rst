Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. A second reading of the plan added six more cases.
Each row gives the failing case, its severity, what was changed, and the run
or test that covers it. Where the part that covers a case is not built yet,
the row says so and names that part, and the case stands in signoff/pending.

The pre-landing sign-off run named below is ``signoff run signoff/jurtick.toml``
on the schematic, made on 2026-12-22 in a copy of the tree that this table
lands with, before its last change to the startup deck (see the README).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - SEL one ring period wide falls while REF is high and the ring is low
       again, so the injected half period stretches by up to T/2 (about
       -12 dBc of spur at 4 GHz).
     - critical
     - The window is made inside the mux from the ring's own taps: it opens
       on the stage-1 tap, three stage delays before the expected edge, and
       closes on the stage-2 tap, two stage delays after it, enabled by the
       retime flop, which takes TC on Q2N falling a cycle ahead.
     - select bench: ``sel_rise_margin_12/16/20`` and
       ``sel_fall_margin_12/16/20`` at every corner, with the divider and
       retime flop closing on the ring at each ratio. At N = 12, 16, 20 the opening margin is 71.6, 40.8 and 21.6 ps at tt, 53.9, 21.2 and 1.0 ps at ss, and 72.5, 53.1 and 34.4 ps at ff (pre-landing sign-off run); N = 20 at ss is pending.
   * - 2
     - PFD edges gated by SEL misread a slow ring, so the band search ends at
       the wrong code.
     - critical
     - REFG is every reference edge and FBG the ring's own edge during SEL,
       each through a replica of its mux leg.
     - Transistor side: the mux replicas in dline and the muxskew bench. Logic
       side: the logic bench's starts 30% slow and 30% fast at each ratio,
       which pass on the typical fit. The transistor band-search run is not
       built yet.
   * - 3
     - Loss of reference stops the logic that must handle it, and a ring that
       waits for REF stops DIVCK.
     - critical
     - The mux ORs a copy of the ring input delayed by about one stage into
       the reference leg, so the ring never stops. The DIVCK-clocked detector
       is part of the logic.
     - startup bench: ``ref_stop_ring`` row at every corner (transistors),
       3.20 and 3.35 GHz at tt and ss (pre-landing sign-off run), and 3.11 GHz at ff in the CI run of 4aca002, whose stop runs take 2.5 ps steps. The
       detector is built and the logic bench stops REF low and high in every
       state.
   * - 4
     - The range misses 3.0 GHz at ff and 5.0 GHz at ss.
     - critical
     - The typical delay line is designed for about 1.8 to 7.5 GHz with a
       six-bit bank of more than 4.2:1.
     - dline bench: ``range_low``, ``range_high`` and ``band_overlap`` at
       every corner, met at tt (1.59 to 9.01 GHz), ss (1.01 to 6.49 GHz) and
       ff (2.65 to 12.28 GHz) in the pre-landing sign-off run. The crossings
       run is not made yet.
   * - 5
     - A lock window of +-15 ps is narrower than the ripple error, so loss of
       lock fires under the specified supply ripple.
     - major
     - WIN is +-30 ps. Loss of lock needs WIN low in 8 of 16 cycles.
     - pfd bench: ``pfd_window`` row, and the logic bench's 10 us of LOCKED
       under 3 mV at 25 MHz, which passes on the typical fit. The model
       bench's own ripple run at every corner is not wired yet.
   * - 6
     - The trim decides during settling, and a single-instance pump has too
       much mismatch for +-30% of trim.
     - major
     - Pump sources are built of at least five repeated instances. The wait
       before each trim bit and the vote are part of the logic.
     - The logic's wait and vote are built, and the logic bench's trimmable
       and untrimmable pump cases pass. The pfdcp bench is pending.
   * - 7
     - A band chosen at mid-range can miss the target, and at ss with N = 20
       every trial reads slow.
     - major
     - Bands are decided at VPRE, half a band step above mid-band, and an end
       code fails only at the end of its range.
     - The logic bench's cases with the target between two bands and beyond
       either end of the bank. The beyond-slowest case passes since each
       vote also counts DIVCK falls (logic bench on commit 1c534ec).
       lock_time is pending: the model bench stops on its mux check.
   * - 8
     - The loop gain spreads over 3:1 across corners.
     - major
     - The pump current follows the ring's starving current through IREP,
       and ICP is picked from the band and ratio by a table.
     - The ICP table in the logic, from the model bench's fit. The bandwidth
       rows are pending: the model bench stops on its mux check before it
       reaches every ratio.
   * - 9
     - A dead start hangs silently (ring in common mode, reference in its
       zero-current state).
     - major
     - START forces the ring's first stage to opposite levels. BIAS leaves
       only once DIVCK toggles, and retries otherwise.
     - startup bench: ``start_up`` row at every corner, 10.4 and 9.94 ns at
       tt and ss (pre-landing sign-off run) and 10.6 ns at ff (CI run of
       4aca002). The retry is built, and
       the logic bench runs a reference that fails to start once and twice.
   * - 10
     - Skew between the mux's REF and ring legs is invisible to the loop.
     - major
     - REFG and FBG come from replicas of the two legs, loaded like INP.
     - muxskew bench: ``mux_skew`` row at every corner: 0.05, 0.24 and
       0.27 ps at tt, ss and ff in the pre-landing sign-off run, on the merged
       first stage with the window from the ring's taps.
   * - 11
     - A fixed 32-cycle SETTLE ends before the loop has settled.
     - minor
     - SETTLE ends after 8 cycles with WIN high, 64 at most.
     - The logic bench's starts at each ratio. lock_time is pending with the
       model bench.
   * - 12
     - The pfdcp bench cannot run in its time budget.
     - major
     - Decks take small steps only around edges, and seeds run as parallel
       one-thread processes.
     - Pending: the pfdcp bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band search reads accumulated phase as frequency. Nothing aligns
       the divider to REF, so a ring 3% fast can still read slow for every
       vote and the search ends on a band 6% off.
     - major
     - Rule for the logic: in SEARCH the divider and PFD are cleared and the
       ring restarted on a REF edge before each vote, and LEAD is read at the
       next one. The model's lock runs sweep the starting phase.
     - The logic restarts the ring with the divider cleared before every vote,
       and the logic bench's starts and target-between-bands cases pass on the
       typical fit. The model's lock runs are pending with the model bench.
   * - S2
     - The four-stage ring latches with equal outputs at power-up, and
       nothing starts it.
     - major
     - The mux has a START input that forces INP low and INN high. The
       logic raises it in BIAS and at every retry.
     - startup bench from a 0 V ramp with every node at 0 V, at every
       corner. Without START the ring latched with P1 = N1 = 0.66 V in a
       one-off run at tt.
   * - S3
     - A band of 10% can't hold lock when supply or temperature moves after
       the band search.
     - major
     - Each band's span must cover the supply and temperature drift at a
       fixed code plus one band step.
     - Pending: a drift row on the dline bench.
   * - S4
     - The model agreement row passes with a dead pump or a doubled gain.
     - major
     - Rule for the agree bench: start both loops from the same VCTRL offset
       as well as a phase step, compare the decay in percent of its initial
       value, and report the larger difference.
     - Pending: the agree bench.
   * - S5
     - One EN serves the pump and the current reference, which need opposite
       levels in BIAS and SEARCH and on loss of reference.
     - major
     - The top level has separate PUMP_EN and IREF_EN inputs. Loss of
       reference forces only PUMP_EN and INJ low.
     - startup bench runs BIAS with IREF_EN high and PUMP_EN low. The
       logic forces only PUMP_EN and INJ low on loss of reference, and the
       logic bench's REF-stop cases check it.
   * - S6
     - Eight-sample trim votes take the wrong sign under the specified supply
       ripple.
     - major
     - Rule for the logic: the last three trim bits vote over whole ripple
       periods, and pfdcp applies the 3 mV ripple during trim.
     - The logic's last three trim bits vote over ten reference cycles. The
       pfdcp bench with the ripple is pending.

Review of the first loop
------------------------

The first closed loop was read block by block, its runs at tt and ss were
read as waveforms and tables, and the revised plan was read against what was
measured. Each row gives the failing case, its severity, the change, and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The dline, loop, refstop and startup transients stop at ff (-40 C)
       with "Timestep too small", so range_low, band_overlap and every loop
       row are unmeasured there.
     - critical
     - ``.options chgtol=1e-17`` in every block deck and 1e-16 in the
       whole-loop decks. The default charge tolerance let every step run at
       its cap, and at ff one capped step spanned a whole edge.
     - In the pre-landing sign-off run dline at ff gives 2.65 to 12.28 GHz
       with 93.8% overlap, and the loop at ff runs its 20 cycles (0.83 ps)
       since its reference driver is plain sources in place of a
       behavioural min(). range_low, range_high, band_overlap and
       lock_corners are met at tt, ss and ff. The startup bench's
       reference-stop run at ff stopped at 33.09 ns with "Timestep too small"
       at the reference driver's node; with steps capped at 2.5 ps it runs
       through (10.6 ns and 3.11 GHz, CI run of 4aca002).
   * - R2
     - Injection corrects too narrow and too lopsided a range: the backup
       edge is one unstarved stage late, SEL sits 17 ps late at ss, and the
       ss loop swung out to 153 ps from a 52 ps start.
     - critical
     - The injection gate is merged into a starved first stage with separate
       starving sources for its ring and reference legs. The backup edge is
       one skewed starved element on the stages' bias and an inverter (about
       70 ps at tt). The window is made inside the mux from the ring's own
       taps, opened by the stage-1 tap and closed by the stage-2 tap, and
       enabled a cycle ahead by the retime flop, so it follows the ring over
       bands and corners.
     - inject bench: rows inject_early_3g to inject_late_5g at every corner,
       and select bench: sel_rise_margin_12/16/20 and sel_fall_margin_12/16/20
       at every corner. In the pre-landing sign-off run every SEL margin is
       met but the opening at N = 20 at ss (1.0 ps against 10). The
       injection range is not met: best early 0.138 (3 GHz, ff) and best
       late 0.119 of a period (4 GHz, tt), 0 on one side at many bands and
       corners. Those rows stand in signoff/pending with their attempts.
   * - R3
     - The band steps are uneven (8.2% against a mean of 2.6% at tt), so a
       search residual of half the largest step is four times the injection
       range.
     - major
     - The bank's capacitors are sized so that each bit's switched-in load is
       binary, counting the series wire load of an off switch's node, and
       trimmed from the steps measured at tt, ss and ff. Switch fins follow
       the capacitor from bit 2 on.
     - dline bench: band_step row (largest adjacent step over the mean step in
       3 to 5 GHz, at most 1.5) at every corner, met at 1.33, 1.26 and 1.44
       at tt, ss and ff (pre-landing sign-off run).
   * - R4
     - The band-search vote reads LEAD before the PFD has made it, and the
       divider has no clear, so the first TC after a restart comes after 1 to
       N ring cycles.
     - critical
     - The divider and the retime flop have a clear (CLR) that acts while
       START holds the ring, and a latch in the mux releases START on the next
       REF rising edge through a copy of the reference split. The logic reads
       LEAD on REF falling, three reference cycles a vote.
     - select bench: restart_count_12/16/20, the ring edges from the first
       edge after a restart to the edge inside the first SEL window, exactly
       N. Exactly 12, 16 and 20 at tt, ss and ff (pre-landing sign-off run;
       the select bench now ramps its supply, where its operating point at ff
       had failed). The logic bench's PFD model holds the old LEAD until 1 ns
       after the later edge, and the bench passes every start and search case.
   * - R5
     - The model's pump would be fitted with an ideal IREP, 20% off the
       loop's pump at ss.
     - major
     - The model bench measures charge against error with iref and dbias
       driving the pump at each VCTRL, and the ICP table is fitted from it.
     - model bench: the pump's charge against error is measured from -200 to
       +200 ps at 0.15 V, VDD/2 and VDD - 0.15 V with iref and dbias driving
       it, and the ICP table in rtl/jurtick_pkg.sv is taken from that fit.
       In the pre-landing sign-off run bandwidth_low is 7.05 MHz at tt and
       12.43 MHz at ff; at ss the model bench stops on its mux check at
       N = 20, where the window opens late. The agree bench is built next.
   * - R6
     - The trim nulls the pump, not the PFD's input paths, whose mismatch
       stays as static phase error (3.4 ps at 3 sigma at ss).
     - major
     - The PFD's input inverters and flop gates on the REFG and FBG sides are
       built of repeated units (2, 4, 6 and 6 along the path). In a 30-seed
       run of the PFD alone at ss, outside the project's benches, the sigma
       of the REFG to FBG delay difference fell from 1.62 to 0.44 ps.
     - The 30-seed run above, outside the project's benches. The pfdcp bench,
       with mismatch on the PFD's front end and its 3-sigma case, is built
       next and stands in signoff/pending.
   * - R7
     - The logic is absent from the transistor loop, which runs on static
       codes from bench sources.
     - major
     - The loop bench carries the RTL through d_cosim (one input and one
       output vector, bridges with real delays), with band and trim written
       over the register port, so the lock detector and loss of lock act
       during the run. The loop takes the specification's two-run form: ten
       transistor cycles from the lock point, and a settling run on a
       behavioural delay line and divider fitted at the corner (bench
       settle). The logic in the loop found that WIN never rose at ss: the
       PFD's window arbiters held their decision only while both clock
       copies were high, and the ring's FBG pulse (about 105 ps at ss) ended
       before the strobe closed. A window hold latch that closes on either
       clock's fall now holds the decision.
     - loop bench: ``loop_logic_locked`` 1 and ``loop_logic_lor`` 0 at tt,
       ss and ff, with the state printed beside lock_error_ps and power_mw.
       pfd bench: ``pfd_window_ring`` with an 80 ps FBG pulse at every
       corner. settle bench: ``settle_lock``, ``settle_logic_state`` and
       ``settle_logic_lor``, met at every corner (2.2, 1.1 and 1.22 ps).
       ``lock_corners`` 4.19, 2.54 and 4.93 ps at tt, ss and ff, met.
   * - R8
     - CI outgrows its time: loop, agree, refstop and startup at three
       corners came to about 430 CPU-minutes.
     - major
     - chgtol 1e-16 in the whole-loop decks, a loop bench of 20 reference
       cycles from a slow start that the mux releases on a REF edge (no
       alignment pass), start-up and both reference-stop cases in one run a
       corner, each stop case started at the lock point, and a delay-line
       bench that measures the range ends and the bands in 3 to 5 GHz.
     - The CI time recorded in the README. In the CI run of 4aca002 the
       loop bench took 9.2 to 12.7 minutes a corner on one thread each, and
       the whole of CI 142 CPU-minutes and 26 minutes on 8 cores, under the
       200 CPU-minutes aimed at.

Review of the corners
---------------------

The landing that closed the loop at every corner was read through its cycle
tables, a copy of the loop bench that saved the pump's internal nodes, and
loop runs from starts that no project bench makes. Each row gives the failing
case, its severity, the change, and the run that covers it. The runs named
here are from the CI run of commit 9d14670 (``signoff run``, schematic)
unless another run is named, and those of R7, R12 and R13 from the CI run
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Every pump enable starts with six cycles of net UP charge: a loop
       start 8.3 ps slow swung to -46 ps at tt and -74 ps at ss, because EN
       low grounded VBN and the replica amplifier slewed its reservoir back
       at about 77 mV a reference cycle.
     - critical
     - Parking opens each switch path between its bias and the switch and
       holds the switch side at its off rail, so the bias branches, the
       replica amplifier and both reservoirs keep their operating point. The
       amplifier is four times its first size, so it settles within two
       reference cycles of power-up. The loop bench raises PUMP_EN one
       reference cycle before its first compare.
     - pump bench: ``pump_first_compare`` (first compare after 20 parked
       cycles over a settled one, worse of 25 ps each way) at 100.4, 100.2
       and 100.5% at tt, ss and ff. Loop bench cycle tables at tt, ss and ff
       (README): every VCTRL step but one of 0.02 mV at ss has the error's sign, and no run swings to
       the other side.
   * - R10
     - The injection window opens after the ring's edge at ss on the fast
       bands: 1.0 ps of opening margin at N = 20, no early reference edge
       corrected at ss, and the model's mux check stopped its ratio-20 run,
       so lock_time and both bandwidth rows had no value at ss.
     - critical
     - Every device that the window's opening edge passes is slvt: the
       stage-1 taps (cells ``tap_rise`` and ``tap_fall``), the opening stacks
       of the OAI and AOI, the opening devices of the SELI and SELIB drivers,
       and the same devices of the replica's window. The closing devices stay
       rvt. The model bench now takes the REF leg's delay on a REF edge with
       the ring running, where the release edge had read it about 13 to 30 ps
       long at ss.
     - select bench: ``sel_rise_margin_20`` 36.2, 18.6 and 46.0 ps at tt, ss
       and ff, met. Model bench at ss: lock_time 1.76 us and
       bandwidth 8.33 to 9.17 MHz. The opening is still short of the 0.15 T
       budget at ss for 5 GHz: the model bench's ring run on band 3 there
       reads it 10.1 ps before the due edge, against 29.9 ps at tt (band 12)
       and 41.1 ps at ff (band 36). The inject rows stay in signoff/pending
       with their figures.
   * - R11
     - The pump has no current at the top rail: with VCTRL at 0.698 V the
       replica matched DN to a P replica that sources nothing, and the loop
       could not leave the rail.
     - critical
     - Above VDD - 0.15 V the replica amplifier's reference switches from
       VCTRL to VHI = 0.8 VDD, through a comparator with a divider of its
       own, so DN keeps the current of a drain at VHI.
     - pump bench: ``pump_rails`` (the lesser of UP at 0.05 V and DN at
       VDD - 0.05 V over mid-range) 0.879, 0.808 and 0.896 at tt, ss and ff,
       with ``pump_match`` still 1.32, 1.95 and 1.96%. A loop run started
       at a rail was not made.
   * - R12
     - Pull-in from beyond the injection range never runs on transistors
       with the logic that makes it converge.
     - critical
     - The agree bench runs the whole transistor loop with the logic in
       SETTLE from a start fast and a start slow by the largest band step,
       at ss in CI and at tt and ff through ``make pull-in``, and the model
       from the same starts. On transistors the slow start stopped the ring
       for half a reference period: its first REF edge came 152 ps ahead of
       the ring's edge, before the window opened, cut that edge in stage 1,
       and the stage then fought its own window tap until REF fell. Every
       SETTLE now begins with the restart cadence with INJ low, a REF-timed
       restart every four cycles and two pumped compares between, and
       restarts once more with INJ high after the first compare inside WIN.
       The mux hazard itself stays open (``mux_ref_before_window``).
     - agree bench at ss: ``pull_in`` 7 compares, WIN at compare 5 from the start 4.40% fast
       and 7 from the start 4.40% slow, the model the same. Pull-in runs at tt on the
       branch of the fix: WIN at compare 5 from the slow start (model 5)
       and 7 from the fast (model 7).
       ``make pull-in`` (README) at tt and ff.
   * - R13
     - The transistor loop's gain is not the model's, and depends on the
       error's sign.
     - major
     - The agree bench starts the transistor loop in lock with the logic,
       steps REF 15 ps late and back, runs the model from the same start,
       and takes G of each sign from the two decays. The model carries the
       carry of partial injection, measured in the model bench's ring runs
       of every lock band for errors of both signs, as a loop with a second
       pole. Two terms were wrong. The carry's errors were read against the
       REF leg delay at 0.15 V, 8 to 19 ps off the delay at the carry run's
       level, so every lock point sat on the flat side of the carry curve;
       the carry run now takes the delay on its own acquiring edges. And the
       pump's charge at zero error changes with the ICP code itself, which
       the model had scaled from code 01, so at ss the model's loop settled
       5 ps late; the model bench now measures it at each code and at TRIM
       63.
     - agree bench: ``model_agreement`` 4.3, 5.7 and 6.2% at tt, ss and ff;
       ``bandwidth_transistor_low`` and ``bandwidth_transistor_high`` 6.00
       and 9.89 MHz at tt, 8.14 and 9.13 MHz at ss, 10.66 and 13.63 MHz at
       ff. At ss the model now settles at 0.27 ps against 0.17 ps on
       transistors. At ff the transistor compares bear out a carry of about
       0.29 (predicted from the previous error and VCTRL to 0.18 ps rms), so
       with ICP 00 the loop there has a second pole and the model bench's
       ``bandwidth_high`` reads 31.07 MHz, which stands in signoff/pending
       with four recorded attempts.
   * - R14
     - The decks' own measurements have no tests, so a swapped edge or a
       factor of two would pass.
     - major
     - Every figure of the muxskew, startup, inject, select, pump, pfd,
       divider and retime decks is computed in an include under
       bench/measure, run by the deck and by short decks of PWL sources with
       a known answer, unequal values in both orders where a worst is
       picked, and a missing edge or a cut run that must print no figure. The
       tests found a PFD supply figure read over half a period (7.47 against
       9.86 uA at tt), a divider interval rounded unchecked, and a retime
       search that printed from preset offsets.
     - ``make test``.
   * - R15
     - SETTLE starts up to a whole band step fast, never slow (up to 104 ps
       a compare at N = 16), and at ss the ratio-16 start one band step slow
       took 2.22 us and ended on band 6.
     - critical
     - iref gets a second tap, VCEN, 4 kOhm of the string below VPRE, and
       both now sit either side of VDD/2. A SETTLE entered from VPRE first
       moves VCTRL to VCEN with the pump off, through a kick capacitor that
       follows PRESET and a hold switch on CENTRE. The model's lock runs start
       from the larger band step on either side of the searched band, of each
       sign, and the pump's charge is measured out to 1 ns.
     - Model bench: lock_time 1.76, 1.76 and 1.70 us at tt, ss and ff; the
       largest pumped error was 647 ps (ss). The logic bench checks that
       every start was centred. The spacing is half a step at tt only (1.1%
       at ss, 2.05% at ff), which stands in signoff/pending as
       ``centre_step``.
   * - R16
     - A reference lost during a restart's hold stops the ring, DIVCK and
       the loss-of-reference detector, and is never flagged.
     - major
     - A REF activity timer in the mux's start flop sets RUN once REF has
       held either level past its limit, whatever START is. Each leg is a
       resistor charging the gates of a long-channel inverter, whose oxide
       moves against the resistor over the corners, so the limit stays at
       2.98 to 3.12 ns. The model's mux has the same release.
     - startup bench: ``hold_release`` 5.01, 5.13 and 5.07 ns at tt, ss and
       ff. Logic bench: REF stopped inside a search vote's hold and inside a
       pull-in restart's hold, each ending with DIVCK running and LOR set.
       With CLR still held high the divider passes runts, which stands in
       signoff/pending as ``hold_clear``.

Review of the acquisition landing
---------------------------------

The landing that put the logic on transistors was read through CI on a clean
clone, the loop's cycle tables at every corner, the pending list and the mux,
pump and logic netlists, with transistor step runs at ratios that the benches
do not run. R17, R18 and R24 are answered in this landing, in part, and are
listed here. R19 to R23, the mode changes, are for the next one. Runs are
from the CI run named in the README unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - At ff the loop rings, and the two bandwidth rows use different
       formulas. A pump G of 0.29 to 0.32 with a carry of partial injection
       of 0.24 to 0.38 gives complex roots and about 25 MHz against the 16
       MHz row, while the transistor rows' single exponential read 10.7 and
       13.6 MHz.
     - critical
     - One definition for the model and the transistors. G and c of each
       sign are fitted to the compares by least squares on the one-compare
       prediction d[k+1] = (1 + c - G) d[k] - c d[k-1], the compares of the
       lock before the step fix the steady error, and the bandwidth is
       fref ln(1/|z|)/2 pi of the larger root. A pump ladder of 7, 10, 20
       and 48 units with the ICP table refit met the model at ff (6.39 to
       9.01 MHz) but left the ff pump at about 0.013 fC/ps near lock on
       transistors, where the compares stopped decaying, so it was dropped.
       The pump's gain at ff is still too high for the carry there.
     - Model bench: ``bandwidth_low``, ``bandwidth_high`` and
       ``model_complex_roots``. Agree bench: ``bandwidth_transistor_low``,
       ``bandwidth_transistor_high`` and ``transistor_complex_roots``.
       In the CI run of 928e12f the model reads 7.49 to 12.13,
       7.28 to 10.51 and 16.72 to 28.18 MHz at tt, ss and ff with 0, 0 and
       5 complex cases, and the transistors 2.47 and 11.89, 8.69 and 10.70,
       and 17.55 and 21.01 MHz with 0, 0 and 1. At ff the carry still rings
       the loop, and at tt the decay toward zero error is four times slower
       than away from it (G 0.060 against 0.233), which no block bench
       shows yet. Both stand in signoff/pending.
       ``make test`` runs the fit on sequences of known G, c and steady
       error, unequal signs in both orders, twice the gain and a sequence
       too short to fit.
   * - R18
     - CI took 290 CPU-minutes, so a 2-core machine can't finish inside
       CI's 120 minutes, and the model and agree benches shared their block
       runs through a file cache.
     - critical
     - The cache is gone, and each of the two benches runs its own block
       runs. The startup deck's start-up and hold runs now end when a
       resume brings no new time point, so a stopped run fails its figure
       instead of waiting without end. No cut large enough was found. The
       loop's own runs are set by their rows (ten cycles, a 15 ps step each
       way, REF stopped for 30 ns), and the cost per simulated nanosecond is
       set by the number of time points an edge needs.
     - The README's CPU table by bench and corner from the CI
       run of 928e12f: 368 CPU-minutes in the spec check alone, so
       ``ci_time`` stays in signoff/pending.
   * - R24
     - The mux released the held ring about 11 ps sooner after its REF edge
       than an injected edge passes, so the first compare of every loop run
       read 8 to 15 ps short of a whole cycle's error and the second was
       larger than the first.
     - major
     - Built on a branch and not merged. There the held ring waits on stage
       1's reference leg as inside a window: HOLD forces the window open,
       PASS lets the reference split pass REF, and ARMED turns off the hold
       pull-up and turns on the reference leg's foot before the REF edge.
       The branch's own row ``release_skew`` read 1.08, 1.13 and 2.15 ps at
       tt, ss and ff against ±2 ps (-9.47, -14.79 and -5.34 ps for the
       merged mux). With it the model bench at ss stopped on CAL_FAIL, and
       the logic bench with the typical fit taken from it failed 21 checks.
     - ``start_release`` in signoff/pending, with the branch's runs.
   * - R25
     - pclk at REF/8 or REF/16 aliased the sampled REF count, so the
       register block held the sequencer in reset and nothing locked.
     - critical
     - A ping that only REF answers, and REF releases the reset.
     - Logic bench, five pclk cases.
