Integrator preamble wrong at the fast corners
=============================================

The first integrator run of the trim and chop-offset benches took a preamble of five steps, which
centres vout from the 0.03 to 0.09 V that the supply ramp leaves at tt. At ff_hot the ramp leaves
0.67 V, so five steps drove vout to 1.48 and 1.68 V and the run was repeated with two steps; ss_hot
also needed a second run (chop_offset bench, no mismatch). Each repeat cost a whole run, about a
third of the bench. The first run's preamble now comes from a short run that stops after the
first phase 1 and reads vout there (the supply ramp alone took 1.6 s of CPU here, a run 20 to
30 s).
