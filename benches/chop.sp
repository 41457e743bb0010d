leotrim chopped run, +0.2 V DC input, 80 cycles in each state with one swap

.include env.inc
.include ../ip/leotrim.spice
.include pace.inc

.param tper={1/2.048meg} tclk0=3u vinput=1.1

* supply ramps up first, so no latch starts from a failed operating point
Vsup vsup 0 PWL(0 0 2u {vdd})

Vin vins 0 {vinput}
Rin vins vin 1k

Vclk clks 0 PULSE(0 {vdd} {tclk0} 2n 2n {tper/2-2n} {tper})
Rclk clks clk 50

* swap rises in the middle of phase 2 of cycle 79 and is taken where that phase ends
Vswap swaps 0 PWL(0 0 {tclk0+79.75*tper} 0 {tclk0+79.75*tper+2n} {vdd})
Rswap swaps swap 1k

xmod vdd 0 vin ref05 ref06 ref09 ref13 ibias clk swap trim4 trim3 trim2 trim1 trim0 dout leotrim
Cdout dout 0 20f

.save v(clk) v(dout) v(vsup) v(xmod.p1) v(xmod.vout) v(ref09) v(xmod.d) v(xmod.s)

.control
set wr_singlescale
set wr_vecnames

* pacing window at this corner, from the third cycle of a short run
tran 5n 4.5u
let half = 0.5 * vecmax(v(vsup))
meas tran p1_rise trig v(clk) val=$&half rise=3 targ v(xmod.p1) val=$&half rise=3
meas tran p1_fall trig v(clk) val=$&half fall=3 targ v(xmod.p1) val=$&half fall=3
alterparam tdecide = $&p1_rise
alterparam treset = $&p1_fall
reset

* 160 cycles (tclk0 + 161 tper)
tran 5n 81.61328125u
wrdata chop.txt v(clk) v(dout) v(xmod.p1) v(xmod.vout) v(ref09) v(xmod.d) v(xmod.s)
.endc
