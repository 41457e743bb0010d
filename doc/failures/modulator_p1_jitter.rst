Dense latch pacing missed the decision at sf_cold
=================================================

The dense pacing first put a breakpoint every 0.25 ns from 2.5 ns before to 1.25 ns after the
time at which p1 rose in the deck's short pre-run. With the chop clock generator, the ones run at
the crossing sf_cold (sf, 1.62 V, -40 C, extracted core) gave 17 wrong decisions in 273 and a
density of 0.730, against none and 0.750 before. Part of that was the retiming latch's own flip
(the failure note on the chop state), but the decisions also fell outside the dense window.

A 9 us copy of the run showed why. Cycle by cycle, p1 rose anywhere from 27.5 to 32.3 ns after
clk, while a run with a 0.2 ns step limit gave 29.52 ns in every cycle. The long-L delay stages
of the clock generator swing slowly, and at the default trtol of 7 the step control lets their
edges drift by a few nanoseconds. The pre-run's single measurement is then off too, so the
window sits beside the edge in most cycles.

Tighter step control fixes the timing at its source. In the same 9 us run p1 rose at 29.6 ns in
every cycle with trtol=1 (at 1.6 times the points), within 0.4 ns with trtol=2 and 3, and between
29.85 and 30.18 ns with trtol=4, at 1.09 times the points. pace.inc now sets trtol=4. With it and
the gated NAND retiming latch, the ones run gave no wrong decision and a density of 0.750 at
sf_cold, ss_cold and fs_hot (ones, extracted core), and the worst contradiction at sf_cold was
5.3 mV. A wider dense window (4.5 ns each side) without the tighter trtol still gave wrong
decisions at sf_cold.
