* leotrim integrator OTA: two-stage Miller amplifier with its trim DAC
*
* An lvt pair at 0.6 V on an nfet mirror drives an nfet common-source stage. Cc with a
* nulling resistor above 1/gm2 sets the dominant pole and puts the zero in the left half
* plane. Every current is mirrored from the 10 uA pushed into ibias.

.subckt leotrim_ota vdd vss ibias ref06 ref09 vg out trim4 trim3 trim2 trim1 trim0

* bias
XMB0A ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units of MB1
XMB0B ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units of MB1
XMB1 tailbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA to the tail diode
XMB3A pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units of MB1, 10 uA
XMB3B pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units of MB1, 10 uA
* The pbias diode carries 10 uA, so that pbias recovers from the kick through M7's Cgd
* within about 25 ns. At 2.7 uA its 65 ns time constant set the integrator's settling tail.
XMB4A pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.95 l=2 ad=3.1755 as=3.1755 pd=22.48 ps=22.48 $ four make 1/5.5 of M7, in M7's width bin
XMB4B pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.95 l=2 ad=3.1755 as=3.1755 pd=22.48 ps=22.48 $ four make 1/5.5 of M7, in M7's width bin
XMB4C pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.95 l=2 ad=3.1755 as=3.1755 pd=22.48 ps=22.48 $ four make 1/5.5 of M7, in M7's width bin
XMB4D pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.95 l=2 ad=3.1755 as=3.1755 pd=22.48 ps=22.48 $ four make 1/5.5 of M7, in M7's width bin

* tail diode and tail
* The tail, its diode and the trim unit tails are all one finger (w=1.2 l=2), because the
* narrow pfet_01v8 carries up to 4 times the current per width of a wide one at ss_cold and
* far less at hot, which would break the 1/72 ratio of the trim step over temperature.
* Each is one kit device with m = mult = fingers, so its mismatch is that of the fingers in
* parallel.
XMD tailbias tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=18 m=18 $ 18 fingers, 5 uA
XMT tail tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=72 m=72 $ 72 fingers, 20 uA

* input pair
* The bulk is on vdd. It raises |Vth| at ff_hot, where vdd is high, to keep the pair in
* saturation, and costs little at ss_cold, where vdd is low.
XMI1 mirror vg tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 240 um2 a side
XMI2 stage1 ref06 tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 240 um2 a side
XMI3 stage1 ref06 tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 240 um2 a side
XMI4 mirror vg tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 240 um2 a side

* load mirror
* Its offset share referred to the input falls as 1/L in strong inversion, whatever the width.
* The width keeps Vgs low, so the pair has 0.37 V across it when fast and hot.
XML1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=6 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 0.37 mV share, low flicker noise
XML2 stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=6 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 0.37 mV share, low flicker noise

* second stage, 55 uA
XM6 out stage1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Vgs tracks the load diode, gain at 0.5 V out
XM7A out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60.2 l=2 ad=17.458 as=17.458 pd=120.98 ps=120.98 $ low Vdsat at 1.3 V out
XM7B out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60.2 l=2 ad=17.458 as=17.458 pd=120.98 ps=120.98 $ low Vdsat at 1.3 V out
XM7C out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60.2 l=2 ad=17.458 as=17.458 pd=120.98 ps=120.98 $ low Vdsat at 1.3 V out
XM7D out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60.2 l=2 ad=17.458 as=17.458 pd=120.98 ps=120.98 $ low Vdsat at 1.3 V out

* compensation, Cc bottom plate (c1) on out
XRZ stage1 comp vss sky130_fd_pr__res_high_po w=1.41 l=34 $ zero below the output pole, for margin and ss_hot settling
XCC comp out sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.88 pF, margin for the mirror pole

* offset trim
* A positive code (trim4 low) moves v(vg) - v(ref06) down by 0.267 mV a step, a negative
* code moves it up.
XTRIM vdd vss tailbias ref09 ref06 mirror stage1 trim4 trim3 trim2 trim1 trim0 leotrim_trimdac

.ends leotrim_ota
