Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. A second reading of the plan added six more cases.
Each row gives the failing case, its severity, what was changed, and the run
or test that covers it. Where the part that covers a case is not built yet,
the row says so and names that part, and the case stands in signoff/pending.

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
     - SEL is half a ring period wide. The retime flop takes TC on the tap of
       stage 2's P output, and SEL is that flop AND the tap of stage 2's N
       output, which rises a quarter period before the expected edge and falls
       two stages after the edge actually injected.
     - loop bench: ``sel_rise_margin`` and ``sel_fall_margin`` rows at every
       corner. Met at tt (23.5 and 26.4 ps). At ss the fall margin is 6.6 ps
       with the loop unsettled, and ff does not run; both are pending.
   * - 2
     - PFD edges gated by SEL misread a slow ring, so the band search ends at
       the wrong code.
     - critical
     - REFG is every reference edge and FBG the ring's own edge during SEL,
       each through a replica of its mux leg.
     - Transistor side: the mux replicas in dline and the muxskew bench. The
       band search itself is pending with the logic.
   * - 3
     - Loss of reference stops the logic that must handle it, and a ring that
       waits for REF stops DIVCK.
     - critical
     - The mux ORs a copy of the ring input delayed by about one stage into
       the reference leg, so the ring never stops. The DIVCK-clocked detector
       is part of the logic.
     - refstop bench: ``ref_stop_ring`` row at every corner (transistors),
       met at tt (3.34 GHz) and ss (3.49 GHz). The detector is pending with
       the logic.
   * - 4
     - The range misses 3.0 GHz at ff and 5.0 GHz at ss.
     - critical
     - The typical delay line is designed for about 1.8 to 7.5 GHz with a
       six-bit bank of more than 4.2:1.
     - dline bench: ``range_low``, ``range_high`` and ``band_overlap`` at
       every corner, met at tt (1.84 to 7.68 GHz) and ss (1.18 to 5.57 GHz).
       ff does not run yet (transient stall at -40 C), pending.
   * - 5
     - A lock window of +-15 ps is narrower than the ripple error, so loss of
       lock fires under the specified supply ripple.
     - major
     - WIN is +-30 ps. Loss of lock needs WIN low in 8 of 16 cycles.
     - pfd bench: ``pfd_window`` row. The ripple run in LOCKED is pending
       with the model.
   * - 6
     - The trim decides during settling, and a single-instance pump has too
       much mismatch for +-30% of trim.
     - major
     - Pump sources are built of at least five repeated instances. The wait
       before each trim bit and the vote are part of the logic.
     - Pending: the pfdcp bench and the logic.
   * - 7
     - A band chosen at mid-range can miss the target, and at ss with N = 20
       every trial reads slow.
     - major
     - Bands are decided at VPRE, half a band step above mid-band, and an end
       code fails only at the end of its range.
     - Pending: the logic and the model's lock runs.
   * - 8
     - The loop gain spreads over 3:1 across corners.
     - major
     - The pump current follows the ring's starving current through IREP,
       and ICP is picked from the band and ratio by a table.
     - Pending: the model's bandwidth rows at every corner and ratio.
   * - 9
     - A dead start hangs silently (ring in common mode, reference in its
       zero-current state).
     - major
     - START forces the ring's first stage to opposite levels. BIAS leaves
       only once DIVCK toggles, and retries otherwise.
     - startup bench: ``start_up`` row at every corner, met at tt (11.5 ns)
       and ss (11.4 ns). The retry is pending with the logic.
   * - 10
     - Skew between the mux's REF and ring legs is invisible to the loop.
     - major
     - REFG and FBG come from replicas of the two legs, loaded like INP.
     - muxskew bench: ``mux_skew`` row at every corner, met (-0.11 to
       -0.13 ps).
   * - 11
     - A fixed 32-cycle SETTLE ends before the loop has settled.
     - minor
     - SETTLE ends after 8 cycles with WIN high, 64 at most.
     - Pending: the logic and the model's lock runs.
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
     - Pending: the logic and the model.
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
       detector is pending with the logic.
   * - S6
     - Eight-sample trim votes take the wrong sign under the specified supply
       ripple.
     - major
     - Rule for the logic: the last three trim bits vote over whole ripple
       periods, and pfdcp applies the 3 mV ripple during trim.
     - Pending: the logic and the pfdcp bench.
