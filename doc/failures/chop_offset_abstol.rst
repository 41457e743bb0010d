Chopped offset lost in the absolute tolerance
=============================================

The chopped offset is half the difference of two drifts of about 1 mV a cycle, and at the trim
bench's reltol of 1e-4 it read 10.25 uV against 12.84 uV at 1e-5 and 12.93 uV at 1e-6 (clocked
integrator of the trim bench, tt, seed 1, -40 C, kept code -7, vin through 1 kOhm, extracted core).
A tighter voltage tolerance (vntol 1e-7) gave 8.83 uV and no better, a charge tolerance of 1e-16
gave 12.92 uV at twice the CPU, and abstol 1e-14 gave 12.28 uV at the same CPU as before. The
integrator decks now set abstol 1e-14 with reltol 1e-4.
