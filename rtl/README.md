# Control logic

The control logic (module `jurtick_ctrl`) starts the MDLL by itself after reset, picks the band and the pump trim, and watches lock and the reference. It is clocked by REF, with a loss-of-reference detector on DIVCK and an APB register block on pclk. Every analog control leaves on REF falling, so the mux's flop always releases a restart on a REF rising edge, and LEAD and WIN are read on REF falling, well after the PFD has decided.

## Start

| State | What happens | Leaves |
|---|---|---|
| BIAS | Reference current and ring on, fastest band, pump off, VCTRL held at VPRE | DIVCK seen toggling; otherwise IREF_EN is turned off and on again, twice at most, then CAL_FAIL |
| SEARCH | Band SAR over six bits with the pump off and VCTRL at VPRE, three votes a bit, each on a ring restarted on REF with the divider cleared | after bit 0 |
| SETTLE | Pump on with the ICP from the band and ratio table, until WIN has been high for 8 cycles | settled, or after 64 cycles a retry |
| TRIM | Trim SAR on LEAD over six bits, larger TRIM giving more DN current | after bit 0 |
| LOCK | 64 cycles in a row with WIN high | LOCKED, or after 256 cycles a retry |
| LOCKED | WIN low in 8 of 16 cycles is a loss of lock: back to SETTLE on the same band, and to SEARCH on a second loss | |
| FAIL | CAL_FAIL, VCTRL at VPRE | restart, ratio change or override |

A search that ends on band 0 or 63 with its last vote still pointing past that band leaves a frequency error far beyond the injection range (up to 18% at ff for 3 GHz). Left to the pump, that pull-in rings, because the phase that piles up outside the injection range keeps pumping after the frequency has crossed. So SETTLE then restarts the ring every four cycles and lets the pump take two compares between restarts, until the first compare after a restart is inside WIN. The loop follows the frequency error in this phase and settles without overshoot. Its retries keep pumping rather than search again, so CAL_FAIL at an end code means the band failed with VCTRL at the end of its range.

## Pump range table

ICP follows the band and the ratio, one entry for each group of eight bands (band[5:3]). The band that a ratio needs tells the corner's ring speed over its capacitance, which is what the loop gain follows. The entries hold the model's G within 0.12 to 0.26 at tt, ss and ff.

| Ratio | Groups 0 to 7 | Word |
|---|---|---|
| 12 | 11 10 10 01 00 00 00 00 | 16'h006B |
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
