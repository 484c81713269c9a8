# Real-number model

The model is the MDLL in SystemVerilog real numbers around the same control logic (rtl/jurtick_ctrl.sv), one module a block, and runs in Verilator 5 with `--timing` in picoseconds. It works cycle by cycle of the reference. Every number in it comes from model/mdll_params.svh, which model/fit.py writes from the block runs that the model bench makes at one corner. The committed copy holds the typical fit, and the bench writes its own corner's copy in its run folder.

## Blocks

| Module | Equation | Parameters and where they come from |
|---|---|---|
| mdll_ring | T(V, b) = Σ (A_k + B_k L(b)) x^k over k = 0..3, x = (V − VDD/2)/(VDD/2 − 0.15) held within ±1, divided by `ring_scale` and multiplied by (1 − S ΔVDD/VDD) | A_k, B_k: least squares over the ring runs (four control voltages for the band that each ratio needs, one for bands 0 and 63, which weigh 0.1). L(b): the bank's capacitors of the set bits, read from the cells, plus one fitted switch load a bit. S: 0.6, the budget's value, until the noise budget measures it |
| mdll_divider | counts N ring periods of the period in force from each injected edge; DIVCK is high for the first N/2. While the ring is held the count stands still, and a release starts it from zero only if CLR came meanwhile | N from RATIO |
| mdll_mux | the window (SEL in the model, SELI in the mux) opens a_e before the ring's due edge; the injected edge is REF plus the carry F(e, T) when REF rises inside the window, the window's opening when REF is already high, else the backup edge d_b after the due edge; START holds the ring, released on a REF rising edge, or once REF has had no edge for `HOLD_LIMIT_PS` even with START high; without the reference current the ring stops and starts again as soon as the current returns | a_e, d_b and the window's close after the due edge, each a + c T, from the ring runs with the retime flop's count held high and INJ high with REF low; the window's edges are carried back to the REF pin by the reference split's delay. F(e, T): the carry run that follows, straight lines in e between −24 and +24 ps for each measured band and in T between bands, flat beyond. `HOLD_LIMIT_PS`: 3 ns, inside the 2 to 4 ns of the transistor mux's self-timed release |
| mdll_pfd | e = t_ring − t_REF (positive when the ring is late); LEAD = e > 0 and WIN = e inside the window, both 1 ns after the later edge; RSTB low clears it with LEAD high | WIN edges halfway between the largest error inside and the least outside, PFD and pump run |
| mdll_pump | Q = g_ICP(V) [Q_m(e, V) − Q_m(0, V) + (r − 1) I_UP(V) w_UP − (g_TRIM − 1) I_DN(V) w_DN] + Q_0(ICP, V), w_UP and w_DN each side's width at zero error plus the error on its side; no charge without the reference current | Q_m: charge into VCTRL at ±5, ±10, ±50, ±200 and ±1000 ps and zero, at 0.15 V, VDD/2 and VDD − 0.15 V, with iref and dbias driving the pump, ICP 01 and TRIM 32. Q_0: one compare at zero error at each other ICP code, same levels. DN width at zero error: what TRIM 63 takes off that compare's charge at ICP 01, over the DN current it adds. UP width: what gives the code-01 charge at zero error against that DN charge. g_ICP, g_TRIM, I_UP, I_DN: DC currents of the same pump at the same voltages. r: `pump_ratio` |
| mdll_lpf | V += Q/C_f; PRESET holds V at VPRE, and CENTRE sets V to VCEN as it rises and holds it there | C_f: charge against VCTRL's step in the pump run, checked against the cell's capacitor within 25%. VPRE and VCEN (`VPRE_V`, `VCEN_V`): operating point of iref |

The charge at zero error does not follow the DC currents from code to code. The switched sources' edges change with ICP, so at ss the compare at zero error gave −0.02, 0.06, 0.23 and 0.52 fC over codes 00 to 11 at VDD/2, against 0.05 to 0.12 fC for the code-01 charge scaled by g_ICP. Each side also delivers its current for only part of its pulse at zero error, about 72 ps of 96 ps at ss and 48 ps of 69 ps at tt, so the trim moves the charge by that fraction of what the logic pulse would give. Both move the lock point by several ps, so both are measured.

The pump's gain at a lock point is G_p = Tref K_rel (dQ/de)/C_f, with K_rel = −(dT/dV)/T from the ring fit and dQ/de the pump's slope at the ICP and TRIM in use. The pump's charge is not odd in the error, so the bench takes the slope over 5 ps on each side of the locked run's steady error, about the errors that the model's step response decays through.

## Partial injection

The first stage passes a REF edge inside the window only part of the way from the ring's own edge. The injected edge lands F(e) after REF, so the next compare reads e' = F(e) + u, where u is what the ring's period drifts from Tref/N over one reference cycle. With u' = u − G_p e from the pump, a side on which F has the slope c follows

z² − (1 + c − G_p) z + c = 0,

a second pole rather than a different gain. The slope c is taken over the same 5 ps as the pump's. A side's bandwidth is fref ln(1/|z₁|)/2π of its larger root z₁, which is fref ln(1/(1 − G_p))/2π when c = 0. The roots stay real while G_p < (1 − √c)². Complex roots share the size √c, so such a side rings inside an envelope that shrinks by √c a cycle whatever G_p is, and it is counted in `complex_roots`. The smallest bandwidth over both sides and the three ratios sets `bw_min_mhz`, the largest `bw_max_mhz`.

The agree bench reads the same bandwidth from the transistor loop. It fits G and c of each side, and one steady error, to the compares after each REF step by least squares on the one-compare predictions d[k+1] = (1 + c − G) d[k] − c d[k−1], and a decay with fewer than four predictions fails.

The carry run measures F in each ring run of a band that a ratio needs. After the injection level, a short REF pulse restarts the mux's REF activity timer, START holds the ring again, and one REF edge releases it, so the ring's due edges are where the script expects them. REF then rises every other ring period, two edges to bring the ring onto REF and then twelve at planned offsets of both signs, and the retime flop's count is high for one period about each, so SEL opens one window for each REF edge and the ring runs a free cycle between, as in the loop. F = e' + (REF' − REF) − 2T, with T the free period at the same control voltage, and e = FBG − REF − the REF leg's delay. REF's own edge and the window run's leg delay stand in for REFG, because the REF leg replica missed edges at ss when REF came every ring period. The offsets grow through the run, and an edge beyond the window leaves the ring out of step with the count, so the samples end at the first REF edge that FBG does not follow. A constant part of F only moves the lock point, and its slope c is what the loop feels. A side of the error with fewer than two samples inside the window is held flat (no carry), and a band whose carry run fails is left out, both with a line in the bench's log.

## Control range

The ring runs measure the period from 0.15 V to VDD − 0.15 V, the range in which the pump's sides match within 5%. The cubic is not held to anything outside it, and followed out it made band 63 at tt keep slowing down to 0 V, so the model locked there. The model therefore holds the period at its value at the range's end once VCTRL passes it. We chose this over stopping VCTRL where the pump's compliance ends, because the pump runs were not taken beyond the range either. VCTRL itself may still run on to the rails, and the ring gains no speed there, which is the pessimistic reading for a band at the end of the bank: it ends in CAL_FAIL with VCTRL at the end of its range.

## Reference current and divider clear

IREF_EN low stops the ring and the pump, as the starved stages and the pump's bias branches both take their current from the reference. The bench can make the reference hang for a number of IREF_EN pulses (`iref_hung_tries`), as a start-up circuit that fails would, so that the retry in BIAS runs. The divider keeps its count through a hold of the ring, so a restart without CLR would place the first compared edge wrongly.

## Assertions

The mux checks what its transistors are built for in lock. While the sequencer is in LOCKED, a REF edge within the lock window (WIN) of the ring's due edge must fall between SEL's rise and the backup edge, so it is the edge injected, and SEL must fall after it. A REF edge further off, or none at all after the reference stops, is left to the backup edge, and is not an error even while the sequencer still shows LOCKED. During acquisition that is the loop's normal pull-in. While LOCKED, every compare inside the lock window must find VCTRL between 0.15 V and VDD − 0.15 V. The sequencer's state must be one of its named states at every REF edge.

## Model bench

`make model-bench` (signoff's `model` bench) runs the block decks of bench/model/ at the corner, fits, builds the model and runs it at N = 12, 16 and 20. Each ratio runs from reset at the corner's ring speed, with a step of 0.2% in ring speed and back once locked, and twice more from the worst search residual of each sign. For those two runs the ring's speed is set so that the search ends on the band it would pick at this corner, just inside one of its decisions, and then moved as SETTLE begins so that the first compare from VCEN sees the larger of the two band steps on either side of that band, once fast and once slow, or what the search alone leaves where that is more. The steps come from this corner's ring fit at VPRE. A centred start leaves at most half a step and the search's decision error, so a whole step covers a last vote that went the wrong way.

The bench prints `lock_time_us` (the worst run), `bw_min_mhz`, `bw_max_mhz` and `complex_roots`. Each ratio's own step response is fitted the same way as the agree bench's transistor run, and the bench stops with an error when a side's bandwidth from it differs from the small-signal one by more than 10%. A side counts in `complex_roots` when either its small-signal G and c or its step response's fit give complex roots. The bench also stops when any run's pump took a larger error than the pump runs measured (1 ns) with VCTRL inside the control range. Beyond the range the ring's period is held at its end, so a loop on a rail only piles up error there. That largest error is logged, as is the ICP code that each ratio and band group would take, the one whose roots stay real and whose bandwidth sits furthest inside 4 to 16 MHz.
