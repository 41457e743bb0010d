Long modulator runs stopping on shared pacing corners
=====================================================

A -6 dBFS tone run of 8192 counted cycles (tt, schematic) stopped at 3.632 ms, about cycle 7430,
with "Timestep too small ... trouble with node vclk#branch", while the same deck on the extracted
core ran to the end. No 272-cycle run had shown it.

The cause is time arithmetic. ngspice (built with XSPICE, as here) merges two breakpoints only
when they are closer than 10 times its smallest step, and the smallest step is 1e-11 of the
largest, so with the 5 ns step limit of the modulator benches breakpoints merge within 5e-19 s.
A double resolves 4.3e-19 s between 1.95 and 3.91 ms and 8.7e-19 s above. The old pacing had
nine instants a cycle where two sources put a corner (every corner of pace1 and pace2, pace3's
last corner with pace4's first, and reset0's last with reset1's first). Each source computes its
next corner from the time point it is at, so the two land a few units in the last place apart.
Early in a run that is far below 5e-19 s and they merge. Late in a run they stay two
breakpoints, and at the first one ngspice takes a step of a tenth of the gap, too short to
change the time. A Newton failure there cuts the step eightfold, below the smallest step, and
the run stops (the reproduction below ended on 6.25e-21 s, an eighth of the smallest step).

This was measured with the pacing sources and the clock alone (a 20 fF load on clk, tdecide
21.0 ns, 200 cycles from the given start):

=================  ==========================  ==========================
clock start        old pacing                  new pacing
=================  ==========================  ==========================
3 us               shortest step 9.5 ps        shortest step 2.1 ps
3.5 ms             shortest step 3.4 ps        shortest step 3.4 ps
4.0 ms             18,992 steps under 1 fs,    shortest step 3.4 ps
                   3,900 of them zero
8.0 ms             not run                     shortest step 3.4 ps
=================  ==========================  ==========================

The sub-femtosecond steps fell exactly on the shared corners (18.5, 19.5, 20.0, 21.0, 22.0,
22.5, 23.5 and 26.0 ns after clk). Between 1.95 and 3.91 ms only corners two or more units
apart stay separate, which fits the tone run stopping only after thousands of cycles. Setting
`.option minbreak` had no effect on any of this in the installed ngspice (not even at 2 ns).

The stop was then reproduced without a long run. The ones deck ran as usual through its supply
ramp and DC input, with the clock and the pacing starting at 4.0 ms, for 300 cycles at tt:

==========  ========  =======================================  ==========================
netlist     pacing    result                                   steps under 1 fs
==========  ========  =======================================  ==========================
schematic   old       stopped at 4.0811 ms (cycle 166),        18,151 (3,356 zero)
                      "Timestep too small ... timestep =
                      6.25e-21: trouble with node vclk#branch"
schematic   new       300 cycles, density 0.750, no wrong      none (shortest 0.83 ps)
                      decision, 108,417 points
extracted   old       300 cycles, density 0.750, no wrong      30,575 (6,188 zero)
                      decision, 167,756 points
extracted   new       300 cycles, density 0.750, no wrong      none (shortest 13 fs)
                      decision, 108,870 points
==========  ========  =======================================  ==========================

The stop came 20.8 ns after clk, where pace1's fall ended and dense1's fall and pace2's rise
began. The points are counted from the clock's start. The same deck started at 3.5 ms with the
old pacing ran its 300 cycles on both netlists, the schematic at a density of 0.746 (one count
in 256 off) and with a 6.7 mV contradiction. Each of these runs took 18 to 28 CPU-minutes, most
of it before the clock starts, where the 5 ns step limit holds as well.

The pacing now takes every instant from one source. pace1 and pace2 are gone, because each of
their corners was also a corner of another source. pace4 and reset1 now begin one corner later,
with a 0.5 ns rise and a 100 ns fall, so they give 5, 5.5 and 6.5 ns after p1 rises and 2, 2.5
and 3.5 ns after it falls as before, plus one corner each about 100 ns later, in the quiet part
of the cycle. Inside the evaluation and reset windows the breakpoints are the same instants as
before.

The ones bench at tt (extracted, 272 cycles) keeps its figures with the new pacing: density
0.750, 0 wrong decisions of 273, power 0.17814 mW. It takes 99,632 points against 97,597, and its
shortest step was 5 fs under the old pacing and is 0.31 ps now. The pre-run's p1 delay moved
from 21.00 to 20.88 ns. Run in turn with the old pacing on this machine (two pairs), it took
0.99 times the old run's CPU time (0.92 to 1.06).
