Chop state flipped by a coarse step in the retiming latch
=========================================================

The first cut of the swap retiming was a master-slave pair of pass-gate latches (pass gate in,
inverter, inverter and a hold pass gate back), clocked on the delayed phase 2. The clkgen bench
passed at every corner, since it limits the step to 0.1 ns. The transfer bench at tt (extracted
core, schematic clock generator, swap held low) then gave one wrong decision in 819, with vout
145 mV below ref09 and dout high, and the integrator stepped by +0.4 V in that cycle.

A rerun of the 0 V case with the latch nodes saved showed s high for one cycle with swap low.
The master flipped in a single 1.5 ns step just after p2d fell: its input gate was turning off
and its hold gate was not yet on, so the node was held only by its own few femtofarads, and the
trapezoidal step carried the clock feedthrough of that edge across the inverter threshold. The
modulator benches pace the step only around the comparator's edges, so p2d falls in steps of 1
to 3 ns there.

The second cut held each latch in a cross-coupled inverter pair with weak pfets (w = 0.42 um),
written by two nfet stacks with the clock at the rail end. It passed the 0 V case, but the
+0.3 V case of the same transfer run had s high for one cycle again (vout 40 mV above ref09,
D low on dout). There the falling clock pulled the middle node of the idle stack below ground
within one step, which turned its data nfet on against the weak pfet.

Each latch is now a gated NAND set-reset latch, so every held node is driven by a full CMOS gate
and no node floats or fights a weak device across the edge. The master opens on a clock one
inverter later than the one that closes the slave, so a swap that arrives in phase 1 cannot race
through when p2d rises.

With it both reruns kept s within 12 mV of ground through the cycles that had failed, the whole
transfer run at tt gave no wrong decision in 819 (worst contradiction 6.9 mV), and the clkgen
bench gave no retiming error at any of the five corners.
