Settling tail from the second stage's bias
==========================================

After a 0.4 V step the integrator settled fast to within about 0.4 mV and then crept the rest of
the way with a time constant of about 65 ns, which set settle_ns (70 ns at tt and 96 ns at ss_hot
on the schematic, 162 ns at ss_hot on the extracted core). We saved pbias and tailbias in a copy
of the settling deck (the bench settling_probe, in the configuration benches/plots.toml). At tt, after a -0.4 V step,
pbias sat 2.2 mV off 20 ns after phase 2 rose, 0.84 mV at 100 ns and 0.39 mV at 150 ns, and vout
followed it at about 0.28 times, 0.24 mV at 100 ns and 0.11 mV at 150 ns. tailbias was back
within 0.03 mV by 50 ns.

The cause was the gate of M7, the second stage's pfet load. Its four 60.2/2 um devices hold
about 3 pF of gate, the output step couples into it through their gate-drain capacitance, and
the 2.7 uA diode MB4 pulled it back slowly.

We first tried a bypass of about 3.4 pF (four pfet_01v8 gates of 10 by 10 um) on pbias. It
halves the kick but doubles the recovery time, so at 100 ns pbias was still 1.0 mV off at
ss_hot (settling_probe, schematic). settle_ns fell to 80.8 ns at ss_hot on the schematic, but
only because the early part of the tail was smaller, and the devices grew the core to
0.043 mm2. It was not kept.

The fix speeds up the recovery instead. MB3 is two units of MB1 and MB4 is four fingers of
10.95 um, so the diode carries 10 uA and keeps the 1:5.5 ratio to M7 in M7's width bin. Its
time constant falls to about 25 ns. The OTA draws 3.5 uA more, and the modulator's power at tt
is 0.174 mW (ones, schematic), because the second stage's current is now set by the 1:5.5 ratio
and came out slightly lower.

.. image:: ../settling_tail.png

The plot shows the same -0.4 V step at tt before and after the change (settling_probe, tt,
schematic). Before, the circuit was the first drawn core's schematic without the bypass. After,
it is the present one, whose load mirror, M6, Cc and Rz were also resized. After the change pbias is 0.05 mV off
at 100 ns. vout is 0.12 mV off there, the last of the loop's own ringing, which is below
0.04 mV by 150 ns. settle_ns is 83.8 ns at tt, 90.9 ns at ss_hot and 88.6 ns at ff_hot
(settling, schematic).
