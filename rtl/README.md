# Control logic

The control logic (module `jurtick_ctrl`) starts the MDLL by itself after reset, picks the band and the pump trim, and watches lock and the reference. It is clocked by REF, with a loss-of-reference detector on DIVCK and an APB register block on pclk. Every analog control leaves on REF falling, so the mux's flop always releases a restart on a REF rising edge, and LEAD and WIN are read on REF falling, well after the PFD has decided.

## Start

| State | What happens | Leaves |
|---|---|---|
| BIAS | Reference current and ring on, fastest band, pump off, VCTRL held at VPRE | DIVCK seen toggling; otherwise IREF_EN is turned off and on again, twice at most, then CAL_FAIL |
| SEARCH | Band SAR over six bits with the pump off and VCTRL at VPRE, three votes a bit, each on a ring restarted on REF with the divider cleared, on LEAD unless DIVCK shows the ring fast | after bit 0 |
| SETTLE | VCTRL moved from VPRE to VCEN for two cycles with the pump off, then the pump on with the ICP from the band and ratio table: first a pull-in with INJ low, then with INJ high until WIN has been high for 8 cycles | settled, or after 64 cycles a retry |
| TRIM | Trim SAR on LEAD over six bits, larger TRIM giving more DN current | after bit 0 |
| LOCK | 64 cycles in a row with WIN high | LOCKED, or after 256 cycles a retry |
| LOCKED | WIN low in 8 of 16 cycles is a loss of lock: back to SETTLE on the same band, and to SEARCH on a second loss | |
| FAIL | CAL_FAIL, VCTRL at VPRE | restart, ratio change or override |

Each search vote also checks the ring's frequency on DIVCK. The PFD is let go only half a cycle after the release, so it misses the first compared edge of a ring about twice too fast. The second edge comes a backup delay later than twice the ring's count, and it can land just after the compared REF edge, so LEAD reads that ring as slow. We therefore count DIVCK falls from the REF edge before the release to the compared one. Every divider count has exactly one fall, so two falls mean a whole count of N ring cycles ended before the compared edge, and the vote is taken as fast whatever LEAD says. Falls are counted rather than rises, so the check does not depend on the level at which DIVCK rests while the ring is held (the divider's clear takes it low, and the model keeps its last level). The count crosses from DIVCK in Gray code through a stage on REF rising and one on REF falling, so it is in by the vote on the next rising edge, and the first stage still has 2 ns to resolve. For example, in a trace of the model on the typical fit at ratio 12 with the ring 1.88 times faster than typical (the logic bench's end-band case), band 32 ran its twelve ring periods in 1995 ps and LEAD read it 64 ps late. The check took those votes as fast, and the search went on to band 63 and locked there.

The search runs with VCTRL at VPRE, so it keeps the slowest band that is still at or above the target there, and the ring is fast by anything from nothing to a whole band step. SETTLE therefore starts from VCEN, a tap 4k lower on iref's string (18 to 21 mV, or 1.1 to 2.0% of frequency), which at tt is half a band step slower than VPRE. The first compare at tt then sees at most about half a step of either sign. The band step varies more than the spacing, so at ss (steps of 3.5 to 6%) the start still leans fast and at ff (steps of about 1.4%) it leans slow (model bench block runs and dline bench at tt, ss and ff, run outside sign-off). CENTRE rises on the REF falling edge that starts SETTLE, together with START, and falls two cycles later as PUMP_EN rises, so the ring's first compared count already runs at VCEN. The lpf lands VCTRL on VCEN within a nanosecond by a kick capacitor, because the string's Thevenin resistance alone would take several reference cycles. Only a SETTLE that starts from VPRE (after the search, or after BIAS with a manual band) is centred. A relock from LOCKED, the pull-in's restarts and a retry that keeps pumping start from wherever the pump left VCTRL, which is a better estimate than the band's centre, and a retry that searches again passes through VPRE and is centred again. CENTRE is never high with PRESET or PUMP_EN, which the sequencer asserts.

A search that ends on band 0 or 63 with its last vote still pointing past that band leaves a frequency error far beyond the injection range (up to 18% at ff for 3 GHz). Left to the pump, that pull-in rings, because the phase that piles up outside the injection range keeps pumping after the frequency has crossed. So SETTLE restarts the ring every four cycles and lets the pump take two compares between restarts, until the first compare after a restart is inside WIN. The loop follows the frequency error in this phase and settles without overshoot. Its retries keep pumping rather than search again, so CAL_FAIL at an end code means the band failed with VCTRL at the end of its range.

Every SETTLE, not only one after an end code, begins with this pull-in, and with INJ low. Half a band step plus the search's decision error is already more than the injection range at 4 and 5 GHz, and on transistors a REF edge that came before the window opened cut the ring's edge in the first stage and stopped the ring until REF fell. Once the first compare after a restart is inside WIN, the count starts again and the ring is restarted once more with INJ high.

## Loss of reference

The detector on DIVCK raises LOR when two DIVCK periods pass without a REF edge (eight with the pump off, since a search may run the ring several times faster than REF). LOR forces PUMP_EN and INJ low at once and holds the sequencer in reset, so START, CENTRE and PRESET fall too, and the start runs again from BIAS once REF has moved in 16 DIVCK periods. The detector can only count while the ring runs.

A reference that stops inside a restart's hold (a search vote, or every fourth cycle of the pull-in) would leave the ring held with START high, so the mux ends a hold by itself once REF has had no edge for 2 to 4 ns, even with START still high. The logic bench stops REF in both holds and checks that DIVCK runs on, that the detector flags the loss with PUMP_EN and INJ low, and that the loop locks again once REF is back.

The register block watches REF on pclk as well, which covers a hold whose CLR keeps DIVCK from running. A ping bit crosses to REF through two flops and comes back through two more, and it is turned over each time it is back, so only REF edges can answer it, whatever the ratio or phase of the two clocks. A round trip takes at most two REF and three pclk periods, and 32 pclk periods without an answer clear REF_ACTIVE and set LOR in STATUS, which holds for any pclk up to 3 GHz. Such a loss also resets the sequencer, so START and CLR fall and DIVCK runs for the detector. The loss turns a toggle over, and the reset lasts until REF has taken the new value in, so REF releases it within four of its own edges once it returns, even with pclk slow or stopped. The logic bench locks with pclk at 32 ns in phase with REF, at 32.05 ns and at 64 ns, and with pclk stopped in LOCKED and while REF is lost.

## Pump range table

ICP follows the band and the ratio, one entry for each group of eight bands (band[5:3]). The band that a ratio needs tells the corner's ring speed over its capacitance, which is what the loop gain follows. The entries come from the model bench's G of both error signs at tt, ss and ff, with the carry of partial injection, and hold it within 0.12 to 0.26 where the smallest code allows. At ff the carry rings the loop with ICP 00 already in use, so bandwidth_high is missed there (signoff/pending).

| Ratio | Groups 0 to 7 | Word |
|---|---|---|
| 12 | 11 10 10 00 00 00 00 00 | 16'h002B |
| 16 | 10 10 00 00 00 00 00 00 | 16'h000A |
| 20 | 10 00 00 00 00 00 00 00 | 16'h0002 |

## Registers

PADDR has four bits. Addresses 4 to 15 hold no register: an access there is answered with PSLVERR and reads zero, and a write there sets ERR and changes nothing. PRDATA and PSLVERR are valid in the access phase with no wait state.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 ENABLE (reset 1), 1 RESTART (write 1, reads 0), 3:2 RATIO (00 = 12, 01 = 16, reset, 10 = 20, 11 refused), 4 BAND_MANUAL, 5 TRIM_MANUAL |
| 1 | BAND | 5:0 override value on write, the band in use on read |
| 2 | TRIM | 5:0 override value on write, the trim in use on read |
| 3 | STATUS | 0 LOCKED, 1 LOL (sticky, write 1 to clear), 2 LOR (sticky, write 1 to clear), 3 CAL_FAIL, 4 REF_ACTIVE, 5 ERR (write 1 to clear), 10:8 STATE |

A write of ratio code 11 is refused with PSLVERR and sets ERR. A change of ratio, a restart or a register override passes through BIAS again. An override value only counts while its manual bit is set.
