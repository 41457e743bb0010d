Dense latch pacing beside the decision at sf_cold
=================================================

The dense pacing first put a breakpoint every 0.25 ns from 2.5 ns before to 1.25 ns after the
time at which p1 rose in the deck's short pre-run. With the first chop clock generator, the ones
run at the crossing sf_cold (sf, 1.62 V, -40 C, extracted core) gave 17 wrong decisions in 273
and a density of 0.730, against none and 0.750 before. Most of the bad cycles integrated with the
swapped state's step (-0.3 V or +0.1 V in place of +0.3 V or -0.1 V), which was the retiming
latch flipping in a long step (the failure note on the chop state has that part).

The same run also showed that the dense window was in the wrong place. Cycle by cycle, p1 rose
anywhere from 25.6 to 32.4 ns after clk, while a 9 us copy of the run with a 0.2 ns step limit gave
29.52 ns in every cycle. The long-L delay stages of the clock generator swing slowly, and at the
default trtol of 7 the step control lets their edges drift by a few nanoseconds, so the
pre-run's single measurement and most cycles' edges miss the window.

Tighter step control fixes the timing at its source. In the 9 us copy p1 rose at 29.6 ns in every
cycle with trtol=1 (at 1.6 times the points), within 0.4 ns of 29.5 ns with trtol=2 and 3, and
between 29.85 and 30.18 ns with trtol=4, at 1.09 times the points. pace.inc now sets trtol=4.
With it and the gated NAND retiming latch, the ones run gave no wrong decision and a density of
0.750 at sf_cold, ss_cold and fs_hot (ones, extracted core), the worst contradiction at sf_cold
being 4.8 mV.
