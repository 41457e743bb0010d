leotrim OTA input-referred noise under the integrator's phase-2 load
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

* DC bias: out = vg + 0.3 V through a large inductor, open at 10 kHz
Lfb out feedback 1meg
Vfb feedback vg 0.3

* An estimate from .noise, referred to the ref06 source, which sees the same noise gain as
* the OTA's own input. The default solver is kept because KLU breaks .noise.
.control
alter @vr06[acmag] = 1
noise v(out) vr06 lin 1 10k 10k
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv
.endc
.end
