leotrim settling with the OTA bias nodes saved, for the settling tail plot

.include env.inc
.include ../ip/leotrim.spice
.include pace.inc

.param tper={1/2.048meg} tclk0=3u
.param tstretch={tclk0+8*tper} tslow={3*tper}

Vsup vsup 0 PWL(0 0 2u {vdd})

* eight normal cycles center the integrator at 0.9 V, then four cycles whose phase 2 lasts two
* periods more, and a fifth clk pulse that closes the last of them
* The stretched cycles skip whole clock periods, so every clk edge stays on the grid that
* pace.inc paces.
Vclka clkm 0 PULSE(0 {vdd} {tclk0} 2n 2n {tper/2-2n} {tper} 8)
Vclkb clks clkm PULSE(0 {vdd} {tstretch} 2n 2n {tper/2-2n} {tslow} 5)
Rclk clks clk 50

* normal state, no chop
Vswap swaps 0 0
Rswap swaps swap 1k

* full scale in turn: a +0.4 V step at 1.3 V in (D low), a -0.4 V step at 0.5 V in (D high)
* A window whose decision matches its input (1.3 V in with D high) holds no step, and the
* script skips it, so at least three of the four windows are steps of both signs.
Vin vins 0 PWL(0 0.9 {tstretch+5n} 0.9 {tstretch+7n} 1.3
+ {tstretch+tslow+5n} 1.3 {tstretch+tslow+7n} 0.5
+ {tstretch+2*tslow+5n} 0.5 {tstretch+2*tslow+7n} 1.3
+ {tstretch+3*tslow+5n} 1.3 {tstretch+3*tslow+7n} 0.5)
Rin vins vin 1k

xmod vdd 0 vin ref05 ref06 ref09 ref13 ibias clk swap trim4 trim3 trim2 trim1 trim0 dout leotrim
Cdout dout 0 20f

* fine steps while vout settles
* A breakpoint every nanosecond for 300 ns from clk falling in each stretched cycle keeps the
* time step under about 0.4 ns there, while the rest of the run takes the modulator benches' steps.
Vfine0 fine0 0 PULSE(0 1 {tstretch+tper/2} 1n 1n 1n 4n 75)
Rfine0 fine0 0 1k
Vfine1 fine1 0 PULSE(0 1 {tstretch+tslow+tper/2} 1n 1n 1n 4n 75)
Rfine1 fine1 0 1k
Vfine2 fine2 0 PULSE(0 1 {tstretch+2*tslow+tper/2} 1n 1n 1n 4n 75)
Rfine2 fine2 0 1k
Vfine3 fine3 0 PULSE(0 1 {tstretch+3*tslow+tper/2} 1n 1n 1n 4n 75)
Rfine3 fine3 0 1k

.save v(clk) v(vsup) v(xmod.p1) v(xmod.p2) v(xmod.vout) v(xmod.xint.xota.pbias) v(xmod.xint.xota.tailbias)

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

* up to tstretch + 4 tslow + 100 ns, recorded from 2.5 us
* The record starts after the supply ramp, because p2 follows vdd up through half supply and
* can cross it more than once there, which the script would take for a window.
tran 5n 12.865625u 2.5u 20n
wrdata settling_probe.txt v(xmod.p2) v(xmod.vout) v(xmod.xint.xota.pbias) v(xmod.xint.xota.tailbias)
.endc
