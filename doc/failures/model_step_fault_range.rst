Short model bench near its range guard under the DAC fault
==========================================================

The short model bench refuses a run whose compared states leave 0.5 to 1.3 V, the range over which
the OTA's gain is measured. With the pattern 1011 after the warm-up, the planted DAC fault (low
level on ref06) took the states at ff_hot down to 0.520 V (model_step, ff_hot, OTA extracted). The
fault shortens every step with D = 0 by 50 mV, in the lift to the working level and in the pattern
alike, and the first lift step from the 0.05 V that the supply ramp leaves is clipped further. A
further 20 mV would have made the fault's runs fail on the guard instead of on the figure. The
pattern is now 0111, which starts with the one step up. The fault's lowest state at ff_hot became
0.570 V, and without the fault the highest state is 1.240 V at ss_cold.
