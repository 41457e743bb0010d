leotrim tone, -6 dBFS 1 kHz sine about 0.9 V, 8192 counted cycles on transistors

.include env.inc
.include ../ip/leotrim.spice
.include pace.inc

.param tper={1/2.048meg} tclk0=3u
.param vcm=0.9 vtone=0.2 ftone=1k

* supply ramps up first, so no latch starts from a failed operating point
Vsup vsup 0 PWL(0 0 2u {vdd})

Vin vins 0 SIN({vcm} {vtone} {ftone})
Rin vins vin 1k

Vclk clks 0 PULSE(0 {vdd} {tclk0} 2n 2n {tper/2-2n} {tper})
Rclk clks clk 50

* normal state, no chop
Vswap swaps 0 0
Rswap swaps swap 1k

xmod vdd 0 vin ref05 ref06 ref09 ref13 ibias clk swap trim4 trim3 trim2 trim1 trim0 dout leotrim
Cdout dout 0 20f

.save v(clk) v(dout) v(vsup) v(xmod.p1) v(xmod.vout) v(ref09)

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

* 32 warm-up and 8192 counted cycles, and the last one's sampling edge (tclk0 + 8225 tper)
tran 5n 4019.11328125u
wrdata tone.txt v(clk) v(dout) v(xmod.p1) v(xmod.vout) v(ref09)
.endc
