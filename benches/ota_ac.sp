leotrim OTA open-loop DC gain under the integrator's phase-2 load
.include env.inc
.include ../ip/network.spice

Vsup vsup 0 {vdd}
Vvin vin_source 0 0.9
Rvin vin_source vin 1k

Xota vdd 0 ibias ref06 ref09 vg out trim4 trim3 trim2 trim1 trim0 leotrim_ota

* switched-capacitor network held in phase 2: S2 on ref13 (D high) and S4 on, S1 and S3 off
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vd d 0 {vdd}
Vdb db 0 0
Vs s 0 0
Vsb sb 0 {vdd}
Xnet vdd 0 vin ref05 ref06 ref13 p1 p1b p2 p2b p1 p1b p2 s sb d db vg out leotrim_network

* comparator on out, resetting (clk low)
Vclk clk_source 0 0
Rclk clk_source clk 50
Xcmp vdd 0 out ref09 clk q qb leotrim_comparator

* DC bias: out = vg + Vfb through a large inductor, AC test signal in series
* The ratio v(out)/(v(vg)-v(ref06)) is the OTA's own gain whatever closes the loop. At 1 Hz
* it matched the slope of a DC sweep of Vfb at tt within 0.01 dB.
Lfb out feedback 1meg
Vfb feedback vg dc 0.3 ac 1

.control
save out vg ref06

alter @vfb[dc] = -0.1
ac lin 1 1 1
let gain_db_05 = db(v(out)/(v(vg)-v(ref06)))
print gain_db_05

alter @vfb[dc] = 0.3
ac lin 1 1 1
let gain_db_09 = db(v(out)/(v(vg)-v(ref06)))
print gain_db_09

alter @vfb[dc] = 0.7
ac lin 1 1 1
let gain_db_13 = db(v(out)/(v(vg)-v(ref06)))
print gain_db_13

let gain_db = ac1.gain_db_05
if ac2.gain_db_09 < gain_db
  let gain_db = ac2.gain_db_09
end
if gain_db_13 < gain_db
  let gain_db = gain_db_13
end
print gain_db
.endc
.end
