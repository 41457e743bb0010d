Chopped run counted one cycle late
==================================

The first cut of tools/chop_run.py took the first swapped cycle to be the one whose clk rise
follows the rising edge of s. On the first chopped run (chop, tt, extracted core) it reported
swap_cycle = 81 for a swap pin that rose in phase 2 of cycle 79, and the swapped state's count
would have started a cycle late. The retiming latch takes swap where the delayed phase 2 falls,
which is just after clk rises, so s rises about 10 ns into the cycle that already runs in the
swapped state. That cycle's phase 1 holds the DAC level and its dout is D xor s.

The script now takes the cycle of the last clk rise before the edge of s, and fails when s rises
more than a quarter period after that clk edge, which would mean the retiming has moved. The same
run then gives swap_cycle = 80, a density of 0.750 in both states and no recovery cycle.
