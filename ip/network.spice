* leotrim switched-capacitor network: sampling and integrating capacitors, switches, DAC select

.subckt leotrim_network vdd vss vin ref05 ref06 ref13 p1 p1b p2 p2b pvin pvinb pdac s sb d db vg vout

* Cs, 1 pF: bottom plate on the driven side, top plate on the summing side
xcs1 csr csl sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs2 csr csl sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Ci, 2 pF: bottom plate on the OTA output
xci1 vg vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci2 vg vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci3 vg vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci4 vg vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* S1, vin onto Cs on its delayed phase (phase 1, or phase 2 when swapped)
xs1n vin pvin csl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt so the gate conducts at 0.9 V from 1.62 V
xs1p vin pvinb csl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* S2, the 1-bit DAC level onto Cs on its delayed phase (phase 2, or phase 1 when swapped)
xs2hn ref13 sel13 csl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2hp ref13 sel13b csl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2ln ref05 sel05 csl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2lp ref05 sel05b csl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* S3, Cs top plate to ref06 in phase 1 (early phase)
* nfet alone at the 0.6 V node, 2 um for the settling at ss_cold
* An lvt pfet beside it took charge that grew with temperature and split with the source
* impedance, which chop could not cancel.
xs3n csr p1 ref06 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Quarter-size dummy on the floating plate, which leaves the least change with the source
* impedance: a half-size one left 18 uV through 1 kOhm at ff_hot, a full-size one 50 uV.
xs3dn csr p1b csr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* S4, Cs top plate to the summing node in phase 2 (early phase), a mirror image of S3
xs4n csr p2 vg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4dn csr p2b csr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* decision as fed back, pick13 = d xor s
* In the swapped state the loop stays negative only with the select inverted.
xx13an pick13 sb d vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xx13ap pick13 s d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx13bn pick13 s db vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xx13bp pick13 sb db vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx05an pick05 sb db vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xx05ap pick05 s db vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx05bn pick05 s d vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xx05bp pick05 sb d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC select, sel13 = pdac and pick13, sel05 = pdac and pick05
xg13pa sel13b pdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg13pb sel13b pick13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg13na sel13b pdac g13m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg13nb g13m pick13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi13p sel13 sel13b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi13n sel13 sel13b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xg05pa sel05b pdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg05pb sel05b pick05 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg05na sel05b pdac g05m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg05nb g05m pick05 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi05p sel05 sel05b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi05n sel05 sel05b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
* Cs and Ci bottom plates, about 20 fF a picofarad over the substrate
Cwcsl csl vss 20f
Cwvout vout vss 40f
Cwcsr csr vss 5f
Cwvg vg vss 10f
Cwsel sel13 vss 3f
Cwsel05 sel05 vss 3f
Cwpick13 pick13 vss 2f
Cwpick05 pick05 vss 2f

.ends leotrim_network
