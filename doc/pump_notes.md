# Pump: what changed from the published gate-switched pump

The pump follows the gate-switched charge pump of "Circuit-Level Design of Charge Pump: Part III" (Phase-Locked Loops, IIT Madras). PFD-driven switches pull the gates of the PMOS and NMOS sources between their bias voltages and the rails, and the P and N sides have bias branches of their own. We changed four things, each for a cost that the lecture names or for a property it leaves open.

The published pump ties each source gate straight to its diode and lets a rail switch pull it away, so every turn-on slews the whole gate capacitance on the bias current alone. We hold VBP and VBN on 200 fF reservoirs and reach the gates through transmission gates instead. A gate then settles by charge sharing in about 20 ps, and the reservoir moves by 3 to 6 mV a pulse, which its diode or amplifier restores within the reference cycle. The sources are small (20 fins a side), so the switched gate is about 1.5 fF and four-fin drivers in the PFD are enough, and the larger drivers that the lecture warns of are not needed.

The published pump matches UP and DN at one control voltage only. On these FinFET models the drain voltage moves each source by about 13% over the control range, so the two currents would part by up to 26%. We set VBN with a replica: a P replica and an N replica meet at a node that a complementary-input amplifier holds at VCTRL, so the N side sinks what the P side sources wherever VCTRL sits. The worst UP to DN mismatch from 0.15 V to VDD - 0.15 V is then 1.3% at tt and under 2% at ss and ff (pump bench, schematic).

The switch complements matter as much as the currents. With UPB and DNB taken one gate later than UP and DN, the P side turned on late and off early against the N side, and a pulse pair at zero error left 0.5 fC on the capacitor, worth 12 ps of phase. The PFD now makes each complement through an always-on transmission gate in place of an inverter, so the pair crosses together, and the residue at zero error is under 0.1 fC at tt and 0.2 fC at ss (PFD bench, schematic). Charge sharing itself remains, and the trim absorbs what is left of it together with the source mismatch.

ICP scales both sides by switching units of the P diode (7, 10, 14 or 20 units against 20 in the sources), because the N side follows the P side through the replica. TRIM is a binary DAC in the P replica, so it scales only the N side, linearly, by -30% to +30% of the nominal current.
