Model benches' step runs left their range after the switch change
==================================================================

The step run of the model bench and the compared run of model_step lifted vout by a fixed number
of 0.4 V steps from the level that the supply ramp leaves, which had been 0.03 to 0.14 V. Once S3
and S4 became single nfets, that level moved: 0.8 V at tt with vin at 1.3 V before the clock, and
0.65 V at ff_hot with vin at 0.9 V. Both benches then stopped at every corner with "the step of
cycle 2 runs from 1.597 to 1.800 V, outside 0.5 to 1.35 V" (model and model_step, tt and ff_cold,
extracted core), because the fixed lifts drove vout into the supply rail.

Five down steps that clip vout at ground before the lifts were tried first. The OTA output then
sits at ground while the summing node takes the excess charge, so the lifts after it came up
0.5 V short by a start-dependent amount (0.29 V in place of 0.85 V at tt) and the measured step
still left its range. A lift rounded to the nearest step from a measured level then failed at
ff_hot, where a level of 0.65 V rounded up to one step and put the measured step at 1.05 to
1.45 V.

Each bench now reads the ramp's level from a one-cycle run with vin at 0.9 V before the clock, the
same as in its own deck, and takes the number of 0.4 V steps that brings vout into 0.52 to 0.92 V,
from where both measured steps stay inside their range. Under the planted DAC slip each lift is
0.35 V, so the sanity ranges reach down to 0.4 V (step run) and 0.35 V (compared states), and the
slip is read as a 100 mV difference at all five corners (model_step, extracted core).
