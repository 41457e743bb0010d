* leotrim offset trim DAC, sign-magnitude, into the OTA's first-stage load
*
* Each unit is a small lvt pair at the main pair's current density, fed by one finger of the
* main tail (I_tail/72). A selected unit sees 20 mV across its gates, so its step referred to
* the OTA input is 20 mV * I_unit / I_tail, a ratio of references and currents that holds over
* temperature. The magnitude bits select groups of 1, 2, 4 and 8 units, and the sign bit swaps
* the two gate voltages.

.subckt leotrim_trimdac vdd vss tailbias ref09 ref06 mirror stage1 trim4 trim3 trim2 trim1 trim0

* input buffers
XMI4AN sign_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
XMI4AP sign_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
XMI4BN sign sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
XMI4BP sign sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
XMI3AN on3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
XMI3AP on3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
XMI3BN on3 on3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
XMI3BP on3 on3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
XMI2AN on2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
XMI2AP on2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
XMI2BN on2 on2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
XMI2BP on2 on2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
XMI1AN on1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
XMI1AP on1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
XMI1BN on1 on1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
XMI1BP on1 on1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
XMI0AN on0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
XMI0AP on0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level
XMI0BN on0 on0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level
XMI0BP on0 on0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level

* 20 mV reference, 15 equal resistors from ref09 down to ref06
* The divider current returns through the ref06 pin, so it is kept under 1 uA to avoid
* moving the OTA's own non-inverting input.
XRD15 ref09 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD14 tap14 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD13 tap13 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD12 tap12 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD11 tap11 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD10 tap10 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD9 tap9 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD8 tap8 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD7 tap7 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD6 tap6 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD5 tap5 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD4 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD3 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all
XRD1 tap1 ref06 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 0.8 uA in all

* sign swap
* No DC current flows here, so a lone nfet passes the 0.6 V levels.
XMW1 gate_a sign_b tap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMW2 gate_b sign_b ref06 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMW3 gate_a sign ref06 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMW4 gate_b sign tap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only

* group select
* A group that is not selected keeps its tail and has both gates on ref06, so its current
* splits evenly. Cutting the tail instead changes the load current with the code, which
* moves the systematic offset by up to 1 mV at code 15 and 125 C.
XMSA0 gate_a0 on0 gate_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMRA0 gate_a0 on0_b ref06 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMSB0 gate_b0 on0 gate_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMRB0 gate_b0 on0_b ref06 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMSA1 gate_a1 on1 gate_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMRA1 gate_a1 on1_b ref06 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMSB1 gate_b1 on1 gate_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMRB1 gate_b1 on1_b ref06 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMSA2 gate_a2 on2 gate_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMRA2 gate_a2 on2_b ref06 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMSB2 gate_b2 on2 gate_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMRB2 gate_b2 on2_b ref06 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMSA3 gate_a3 on3 gate_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMRA3 gate_a3 on3_b ref06 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMSB3 gate_b3 on3 gate_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
XMRB3 gate_b3 on3_b ref06 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only

* unit tails
XMT0 source0 tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1 main tail finger
XMT1 source1 tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=2 m=2 $ 2 main tail fingers
XMT2 source2 tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=4 m=4 $ 4 main tail fingers
XMT3 source3 tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=8 m=8 $ 8 main tail fingers

* unit pairs, a side into the mirror diode as vg, b side into stage1 as ref06
* A group of k units is one kit device with m = mult = k, so that its mismatch is that of k
* units in parallel. It is drawn as k repeated units.
XMA0 mirror gate_a0 source0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=4.44 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 $ 1 unit at the main pair's W/L per current, 16 um2
XMB0 stage1 gate_b0 source0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=4.44 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 $ 1 unit at the main pair's W/L per current, 16 um2
XMA1 mirror gate_a1 source1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=4.44 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 mult=2 m=2 $ 2 units at the main pair's W/L per current, 16 um2
XMB1 stage1 gate_b1 source1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=4.44 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 mult=2 m=2 $ 2 units at the main pair's W/L per current, 16 um2
XMA2 mirror gate_a2 source2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=4.44 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 mult=4 m=4 $ 4 units at the main pair's W/L per current, 16 um2
XMB2 stage1 gate_b2 source2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=4.44 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 mult=4 m=4 $ 4 units at the main pair's W/L per current, 16 um2
XMA3 mirror gate_a3 source3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=4.44 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 mult=8 m=8 $ 8 units at the main pair's W/L per current, 16 um2
XMB3 stage1 gate_b3 source3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=4.44 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 mult=8 m=8 $ 8 units at the main pair's W/L per current, 16 um2

.ends leotrim_trimdac
