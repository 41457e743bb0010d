Chopped offset set by the lvt pfets of S3 and S4
================================================

With the chop circuit in and S3 and S4 as first drawn (an nfet and an lvt pfet each, with
half-size dummies on the floating plate for S3 and on the summing node for S4), the chopped
offset with vin through 1 kOhm was 69.8 uV at ff_hot, 31.5 uV at ff and 27 C and 33.2 uV at tt and
125 C, against 11.3 uV at tt and 27 C and at most 9.5 uV through 50 Ohm at each of those points
(chop_offset bench and the same clocked integrator by hand, no mismatch, schematic network on the
extracted core). Going from 50 Ohm to 1 kOhm moved the normal state by +87 uV and the swapped state
by -72 uV at ff_hot, while the current through the source at the end of the sampling phase was
0.2 nA in the normal state and at most 9 nA in the swapped one, so leakage through the source
explains a few microvolts at most. The charge that S3 leaves on the floating plate and the charge
that S4 puts into the summing node split with the impedance behind the bottom plate, and they
move in opposite directions when the source impedance rises, so the chop does not cancel them.

Moving S4's dummies onto the floating plate, as a mirror image of S3, left the residual where it
was (69.0 uV at ff_hot through 1 kOhm, -9.2 uV through 50 Ohm), although it took the normal-mode
switch term at tt from about -0.44 mV to +0.05 mV. The Z dependence grows with a fast process and
with temperature, as the lvt pfet's overdrive at 0.6 V does when its threshold falls. Single 1 um
nfets with half-size nfet dummies on the floating plate gave 8.2 and -1.3 uV at ff_hot through
1 kOhm and 50 Ohm, but the settling bench at ss_cold then read 157 ns against the 150 ns row (119
ns with the pfets), since the pfet had carried part of S4's conduction at that corner.

At 2 um the nfets settle in 106 ns at ss_cold, but their charge split doubled the residual to 18.4
uV at ff_hot through 1 kOhm with half-size dummies, and full-size dummies made it 50 uV, while no
dummies at all gave -23 uV. The dummies' own charge moves the residual the other way from the
switches', so a quarter-size dummy (0.5 um) nearly cancels it: 2.0 and 2.4 uV at ff_hot through
1 kOhm and 50 Ohm. S3 and S4 are now 2 um nfets, each with a 0.5 um dummy on the floating plate.
