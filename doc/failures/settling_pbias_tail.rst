Settling tail from the second stage's bias
==========================================

After a 0.4 V step the integrator settles fast to within about 0.4 mV and then creeps the rest
of the way with a time constant of about 65 ns, which sets settle_ns (70 ns at tt and 96 ns at
ss_hot on the schematic, 164 ns at ss_hot on the extracted core). We saved pbias, tailbias and
the tail node in a copy of the settling deck. At tt, after a -0.4 V step, pbias sits 2.2 mV off
20 ns after phase 2 rises, 0.84 mV at 100 ns and 0.39 mV at 150 ns, and vout follows it at about
0.28 times: 0.24 mV at 100 ns and 0.11 mV at 150 ns. tailbias is back within 0.03 mV by 50 ns.

The cause is the gate of M7, the second stage's pfet load. Its four 60.2/2 um devices hold
about 3 pF of gate, the output step couples into it through their gate-drain capacitance, and
the 2.7 uA diode MB4 pulls it back slowly.

The fix is not in the design yet. It must both shrink the kick and speed up the recovery: a
bypass from pbias to vdd several times M7's gate capacitance, and more current in the diode with
MB4 kept in the same width bin as M7's fingers (a different bin moves the mirror ratio, see the
note on the pbias finger width). The drawn core then needs the same change.
