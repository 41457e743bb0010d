Settling tail from the second stage's bias
==========================================

After a 0.4 V step the integrator settles fast to within about 0.4 mV and then creeps the rest
of the way with a time constant of about 65 ns, which sets settle_ns (70 ns at tt and 96 ns at
ss_hot on the schematic, 162 ns at ss_hot on the extracted core). We saved pbias, tailbias and
the tail node in a copy of the settling deck. At tt, after a -0.4 V step, pbias sits 2.2 mV off
20 ns after phase 2 rises, 0.84 mV at 100 ns and 0.39 mV at 150 ns, and vout follows it at about
0.28 times: 0.24 mV at 100 ns and 0.11 mV at 150 ns. tailbias is back within 0.03 mV by 50 ns.

The cause is the gate of M7, the second stage's pfet load. Its four 60.2/2 um devices hold
about 3 pF of gate, the output step couples into it through their gate-drain capacitance, and
the 2.7 uA diode MB4 pulls it back slowly.

The fix is not in the design yet. It must shrink the kick or speed up the recovery. A first
trial put four pfet_01v8 gates of 10 by 10 um on pbias, with drain, source and bulk on vdd
(about 3.4 pF, several times M7's gate). settle_ns fell to 80.8 ns at ss_hot and 61.9 ns at tt
on the schematic, and to 83.7 ns at ss_hot and 62.2 ns at tt on a trial drawing that placed the
four devices in M7's row (settling, extracted). That drawing passed DRC and LVS but grew the
core from 0.034 to 0.043 mm2, so the devices need a better place before the change lands. A
faster diode is the other lever. MB4 must then stay in the same width bin as M7's fingers (see
the note on the pbias finger width).
