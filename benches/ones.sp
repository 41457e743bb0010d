leotrim ones density, +0.2 V DC input, 272 cycles on transistors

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

* normal state, no chop
Vswap swaps 0 0
Rswap swaps swap 1k

xmod vdd 0 vin ref05 ref06 ref09 ref13 ibias clk swap trim4 trim3 trim2 trim1 trim0 dout leotrim
Cdout dout 0 20f

.save v(clk) v(dout) v(vsup) i(vsup) i(vr05) i(vr06) i(vr09) i(vr13) v(vins) i(vin) v(clks) i(vclk) v(ibias)
.save v(xmod.p1) v(xmod.vout) v(ref09)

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

tran 5n 136.30078125u

* power from every bench source into the modulator, over the counted cycles 17 to 272
let tper = 1/2.048e6
let tcount0 = 3u + 16*tper
let tcount1 = 3u + 272*tper
let ptotal = -(v(vsup)*i(vsup) + 0.5*i(vr05) + 0.6*i(vr06) + 0.9*i(vr09) + 1.3*i(vr13) + v(vins)*i(vin) + v(clks)*i(vclk)) + v(ibias)*10u
meas tran pavg avg ptotal from=$&tcount0 to=$&tcount1
let power_mw = pavg*1e3
print power_mw

wrdata ones.txt v(clk) v(dout) v(xmod.p1) v(xmod.vout) v(ref09)
.endc
