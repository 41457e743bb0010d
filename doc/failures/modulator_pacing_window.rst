Wrong decisions with a narrow pacing window
===========================================

The first cut of the shorter pacing put breakpoints only from 2 ns before p1 rises to 5.5 ns
after, and from 1.5 ns before p1 falls to 3.5 ns after, with both delays measured from clk in a
short run at the deck's own corner. It cut the points of a 272-cycle ones run at tt from 145,927
to 67,524, and the ones density stayed at 0.750, but the new decision count found 5 wrong
decisions in 273 (tt, schematic), the worst with vout 321 mV above ref09. The loop recovered
within a cycle or two each time, which is why the density did not show it.

With the step free to grow between the windows, the clock generator's long-L delay stages are
integrated more coarsely, and p1 rose anywhere from 18.1 to 22.7 ns after clk in the same run,
against 20.8 to 21.3 ns under the old dense pacing. Every wrong decision fell in a cycle where p1
rose early, ahead of the window, so the latch regenerated inside a long step. The delay of p1
falling stayed within 0.02 ns.

The evaluation window now runs from 6 ns before the measured p1 rise to 6.5 ns after. With it
the ones run has no wrong decision at tt, ff_hot and ff_cold, at 74,900 points at tt, about half
of the old pacing's. The largest contradiction left is 6.5 mV at tt and 4.8 mV at ff_cold, below
the 10 mV that the count allows for the comparator's offset in the loop.
