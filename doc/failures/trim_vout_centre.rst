Integrator output parked near the rail after the supply ramp
============================================================

In the first version of the trim bench, vout sat at about 0.2 V when the clock started, and with D
alternating from the first cycle it swung between 0.02 and 0.2 V, so the OTA clipped in every other
phase 2 (trim script run by hand at tt, 27 C, seed 3, on transistor stand-ins of the cells). The
level that the supply ramp leaves depends on how the OTA and the switches wake up, so the bench
can't set it directly, and on the project's cells it is 0.05 to 0.11 V (trim bench, tt, sample 1,
schematic). The deck now precedes the alternating D with a preamble that moves vout in steps of
g * 0.4 V. In each preamble cycle vin sits at the far DAC level (1.3 V with D = 0, 0.5 V with D = 1),
which moves vout by two steps, and an odd step is taken by starting the alternation with D = 0. The
first run asks for five steps (two preamble cycles), and a run whose counted vout samples leave 0.6
to 1.2 V is repeated with the preamble that centres their mean on 0.9 V. A run that still leaves 0.5
to 1.3 V fails.
