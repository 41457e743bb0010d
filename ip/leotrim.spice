* leotrim top level: first-order switched-capacitor delta-sigma modulator

.include integrator.spice

.subckt leotrim vdd vss vin ref05 ref06 ref09 ref13 ibias clk swap trim4 trim3 trim2 trim1 trim0 dout

xclk vdd vss clk swap p1 p1b p2 p2b pvin pvinb pdac pdacb s sb leotrim_clkgen

xint vdd vss ibias vin ref05 ref06 ref09 ref13 p1 p1b p2 p2b pvin pvinb pdac pdacb s sb d db vout
+ trim4 trim3 trim2 trim1 trim0 leotrim_integrator

* decision at p1 rising, held through phase 2
xcmp vdd vss vout ref09 p1 d db leotrim_comparator

* dout = d xor s, so dout is high whenever ref13 was fed back
xx1n outbit sb d vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xx1p outbit s d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx2n outbit s db vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xx2p outbit sb db vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer for 20 fF and the pad wire
xo1p doutb outbit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n doutb outbit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xo2p dout doutb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2n dout doutb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, estimated
Cwp1 p1 vss 15f
Cwp1b p1b vss 10f
Cwpvin pvin vss 10f
Cwpvinb pvinb vss 10f
Cwpdac pdac vss 10f
Cwpdacb pdacb vss 10f
Cwp2 p2 vss 10f
Cwp2b p2b vss 10f
Cws s vss 10f
Cwsb sb vss 10f
Cwd d vss 10f
Cwdb db vss 10f
Cwoutbit outbit vss 2f
Cwout vout vss 10f

.ends leotrim
