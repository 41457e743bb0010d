Chop state counter ran past the state's end
===========================================

The first cut of the chop mode in rtl/sinc2_dec.sv raised swap where the state counter reached
519 but let the counter itself go on to 520, because only the end of a period cleared it. The
first chopped run of the testbench (+0.2 V, trim code +5, 10 periods, on a copy of the model with
swap and trim added by hand before the model's own version landed) reported no chop_valid after
falling edge 1,039, swap still high on edge 1,040 and trim still at the first period's code. The
counter now wraps to 0 on the edge where swap rises. With it the same run, and every chopped run
since, gave no failure.
