leotrim settling with the OTA bias nodes saved, for the settling tail plot

.include env.inc
.include ../ip/leotrim.spice

.param tper={1/2.048meg} tclk0=3u tlong=1u
.param tstretch={tclk0+12*tper} tslow={tper/2+tlong}

Vsup vsup 0 PWL(0 0 2u {vdd})

* twelve normal cycles center the integrator at 0.9 V, then four cycles with a 1 us phase 2
* and a fifth clk pulse that closes the last of them
Vclka clkm 0 PULSE(0 {vdd} {tclk0} 2n 2n {tper/2-2n} {tper} 12)
Vclkb clks clkm PULSE(0 {vdd} {tstretch} 2n 2n {tper/2-2n} {tslow} 5)
Rclk clks clk 50

* full scale in turn: a +0.4 V step at 1.3 V in (D low), a -0.4 V step at 0.5 V in (D high)
* A window whose decision matches its input (1.3 V in with D high) holds no step, and the
* script skips it, so at least three of the four windows are steps of both signs.
Vin vins 0 PWL(0 0.9 {tstretch+5n} 0.9 {tstretch+7n} 1.3
+ {tstretch+tslow+5n} 1.3 {tstretch+tslow+7n} 0.5
+ {tstretch+2*tslow+5n} 0.5 {tstretch+2*tslow+7n} 1.3
+ {tstretch+3*tslow+5n} 1.3 {tstretch+3*tslow+7n} 0.5)
Rin vins vin 1k

xmod vdd 0 vin ref05 ref06 ref09 ref13 ibias clk trim4 trim3 trim2 trim1 trim0 dout leotrim
Cdout dout 0 20f

.save v(xmod.p2) v(xmod.vout) v(xmod.xint.xota.pbias) v(xmod.xint.xota.tailbias)
.tran 0.2n {tstretch+4*tslow+100n}

.control
set wr_singlescale
set wr_vecnames
run
wrdata settling_probe.txt v(xmod.p2) v(xmod.vout) v(xmod.xint.xota.pbias) v(xmod.xint.xota.tailbias)
.endc
