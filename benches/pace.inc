* Time-step pacing for clocked modulator runs, around each evaluation and reset of the latch.
* The comparator's latch regenerates in tens of picoseconds after p1 rises and resets after it
* falls. A time step that spans either leaves the latch in a wrong state: a wrong decision of
* 100 mV or more at tt and a flipped output at ff_hot. Every corner of these bench sources is a
* breakpoint, after which ngspice cuts its step, so both are resolved without a fine step over
* the whole cycle. They drive only their own resistors.
* The deck defines tclk0 (where the first clk rising edge starts) and tper. It sets tdecide (clk
* rising to p1 rising) and treset (clk falling to p1 falling), both at half supply, from a short
* run at its own corner, because they move from 14 to 31 ns and from 7 to 16 ns over the corners.

.param tdecide=21n treset=11n

* At the default trtol the long-L delay stages of the clock generator were integrated so coarsely
* that p1 rose anywhere from 27.5 to 32.3 ns after clk from cycle to cycle at sf, 1.62 V, -40 C,
* against 29.5 ns at a 0.2 ns step, so the latch often decided outside its dense window below.
* At trtol=4 p1 stayed within 0.7 ns of 29.5 ns in a short run, for about 9 % more points.
.option trtol=4

* evaluation, breakpoints from 6 ns before p1 rises to 6.5 ns after
* With the step free to grow between the windows, p1 rose up to 4.4 ns before its usual time in
* some cycles (tt), so the window reaches well before it.
* No two sources share a corner. Past about 2 ms into a run, two corners at one instant, each
* computed by its own source, land a few ulps apart, which ngspice no longer merges, and the
* step after the first is too short to advance time. pace4 ends its fall 100 ns later, in the
* quiet part of the cycle, so that 4 ns is pace3's corner alone.
Vpace0 pace0 0 PULSE(0 1 {tclk0+1n+tdecide-6n} 1n 1n 0.5n {tper})
Rpace0 pace0 0 1k
Vpace3 pace3 0 PULSE(0 1 {tclk0+1n+tdecide+1.5n} 1n 1n 0.5n {tper})
Rpace3 pace3 0 1k
Vpace4 pace4 0 PULSE(0 1 {tclk0+1n+tdecide+5n} 0.5n 100n 1n {tper})
Rpace4 pace4 0 1k

* decision, a breakpoint every 0.25 ns from 2.5 ns before p1 rises to 1.25 ns after
* With the coarser set alone a step of about 1 ns could span the regeneration at sf, 1.62 V,
* -40 C, where the latch then kept its old state.
Vdense0 dense0 0 PULSE(0 1 {tclk0+1n+tdecide-2.5n} 0.25n 0.25n 0.25n {tper})
Rdense0 dense0 0 1k
Vdense1 dense1 0 PULSE(0 1 {tclk0+1n+tdecide-1.5n} 0.25n 0.25n 0.25n {tper})
Rdense1 dense1 0 1k
Vdense2 dense2 0 PULSE(0 1 {tclk0+1n+tdecide-0.5n} 0.25n 0.25n 0.25n {tper})
Rdense2 dense2 0 1k
Vdense3 dense3 0 PULSE(0 1 {tclk0+1n+tdecide+0.5n} 0.25n 0.25n 0.25n {tper})
Rdense3 dense3 0 1k

* reset, breakpoints from 1.5 ns before p1 falls to 3.5 ns after, the second source ending its
* fall 100 ns later for the same reason
Vreset0 reset0 0 PULSE(0 1 {tclk0+1n+tper/2+treset-1.5n} 1n 1n 0.5n {tper})
Rreset0 reset0 0 1k
Vreset1 reset1 0 PULSE(0 1 {tclk0+1n+tper/2+treset+2n} 0.5n 100n 1n {tper})
Rreset1 reset1 0 1k
