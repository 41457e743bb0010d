* Two-phase non-overlapping clock generator, with the chop swap retimed and mapped onto S1 and S2

.subckt leotrim_clkgen vdd vss clk swap p1 p1b p2 p2b pvin pvinb pdac pdacb s sb

* clock input
XI1N clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small input load
XI1P clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load
XI2N clkbuf clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one NOR input
XI2P clkbuf clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NOR input

* phase 1 gate, raw1 = nor(clkb, p2d)
* Each gate waits on the delayed phase of the other group, because that phase falls last.
XG1PA g1stack clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XG1PB raw1 p2d g1stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XG1NA raw1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall ends phase
XG1NB raw1 p2d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall ends phase

* phase 2 gate, raw2 = nor(clkbuf, p1d)
XG2PA g2stack clkbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XG2PB raw2 p1d g2stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XG2NA raw2 clkbuf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall ends phase
XG2NB raw2 p1d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall ends phase

* phase 1 non-overlap delay
XA11N delay11 raw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the gap
XA11P delay11 raw1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L sets the gap
XA12N delay12 delay11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the gap
XA12P delay12 delay11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L sets the gap
XA13N restore1 delay12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores the edge
XA13P restore1 delay12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge
XA14N early1 restore1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores the edge
XA14P early1 restore1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge

* phase 1 bottom-plate delay
XB11N delay13 early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ p1d after p1
XB11P delay13 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1d after p1
XB12N late1 delay13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores the edge
XB12P late1 delay13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge

* phase 2 non-overlap delay
XA21N delay21 raw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the gap
XA21P delay21 raw2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L sets the gap
XA22N delay22 delay21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the gap
XA22P delay22 delay21 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L sets the gap
XA23N restore2 delay22 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores the edge
XA23P restore2 delay22 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge
XA24N early2 restore2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores the edge
XA24P early2 restore2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge

* phase 2 bottom-plate delay
XB21N delay23 early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ p2d after p2
XB21P delay23 early2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p2d after p2
XB22N late2 delay23 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores the edge
XB22P late2 delay23 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge

* swap retiming, master-slave on the falling edge of the delayed phase 2
* Clocked on p2d, the phase 2 that S1 or S2 actually sees, so s moves only after both S3 and
* S4 are open and both delayed phases are low, and neither mux below can glitch. The master
* opens on retime, one inverter after the slave closes, so a swap in phase 1 cannot race through.
* Both latches are gated NAND set-reset latches, so every held node is driven by a full gate.
* Pass-gate and ratioed latches here flipped in transfer runs at tt, in a 1 to 3 ns step across
* the p2d edge, where the modulator benches do not pace the step.
XR1N retimeb p2d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local clock
XR1P retimeb p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clock
XR2N retime retimeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local clock
XR2P retime retimeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clock

* master, follows swap while p2d is high
XRmastersetPA masterset retime vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ swap pin load
XRmastersetPB masterset swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ swap pin load
XRmastersetNA masterset retime masterset1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ swap pin load
XRmastersetNB masterset1 swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ swap pin load
XRmasterresetPA masterreset retime vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRmasterresetPB masterreset masterset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRmasterresetNA masterreset retime masterreset1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRmasterresetNB masterreset1 masterset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRmasterPA master masterset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two gate loads
XRmasterPB master masterb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two gate loads
XRmasterNA master masterset master1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two gate loads
XRmasterNB master1 masterb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two gate loads
XRmasterbPA masterb masterreset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two gate loads
XRmasterbPB masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two gate loads
XRmasterbNA masterb masterreset masterb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two gate loads
XRmasterbNB masterb1 master vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two gate loads

* slave, follows the master while p2d is low, gives s and sb
XRslavesetPA slaveset retimeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRslavesetPB slaveset master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRslavesetNA slaveset retimeb slaveset1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRslavesetNB slaveset1 master vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRslaveresetPA slavereset retimeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRslaveresetPB slavereset slaveset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRslaveresetNA slavereset retimeb slavereset1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRslaveresetNB slavereset1 slaveset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one latch input
XRsPA s slaveset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 gates, routed to the network
XRsPB s sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 gates, routed to the network
XRsNA s slaveset s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 gates, routed to the network
XRsNB s1 sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 gates, routed to the network
XRsbPA sb slavereset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 14 gates, routed to the network
XRsbPB sb s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 14 gates, routed to the network
XRsbNA sb slavereset sb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 14 gates, routed to the network
XRsbNB sb1 s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 14 gates, routed to the network

* phase muxes, vin side gets the delayed phase 1 while s is low
* Pass gates, because a mux input only changes while both delayed phases are low.
XMV1N vinlate sb late1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one driver input
XMV1P vinlate s late1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one driver input
XMV2N vinlate s late2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one driver input
XMV2P vinlate sb late2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one driver input
XMD1N daclate s late1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one driver input
XMD1P daclate sb late1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one driver input
XMD2N daclate sb late2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one driver input
XMD2P daclate s late2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one driver input

* delayed phases as the switches see them, back to the phase gates
* The non-overlap gating waits on the mux outputs, not on late1 and late2, so that the mux
* and driver delay of each state is inside the gap.
XF1N p1d sb pvin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR input and wire
XF1P p1d s pvin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR input and wire
XF2N p1d s pdac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR input and wire
XF2P p1d sb pdac vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR input and wire
XF3N p2d sb pdac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR input and retiming clock
XF3P p2d s pdac vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR input and retiming clock
XF4N p2d s pvin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR input and retiming clock
XF4P p2d sb pvin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR input and retiming clock

* output drivers
* Each complement is driven through an always-on transmission gate in place of the
* inverter on its true side, so that a phase and its complement cross together.
XO1AN early1b early1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to pass gate
XO1AP early1b early1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to pass gate
XO1TN early1t vdd early1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to inverter
XO1TP early1t vss early1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to inverter
XO1BN p1 early1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch and comparator clock
XO1BP p1 early1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch and comparator clock
XO1CN p1b early1t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate load
XO1CP p1b early1t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate load

XO2AN vinlateb vinlate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to pass gate
XO2AP vinlateb vinlate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to pass gate
XO2TN vinlatet vdd vinlate vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to inverter
XO2TP vinlatet vss vinlate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to inverter
XO2BN pvin vinlateb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um switch gate
XO2BP pvin vinlateb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um switch gate
XO2CN pvinb vinlatet vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um LVT switch gate
XO2CP pvinb vinlatet vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um LVT switch gate

XO3AN early2b early2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to pass gate
XO3AP early2b early2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to pass gate
XO3TN early2t vdd early2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to inverter
XO3TP early2t vss early2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to inverter
XO3BN p2 early2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate load
XO3BP p2 early2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate load
XO3CN p2b early2t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate load
XO3CP p2b early2t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate load

XO4AN daclateb daclate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to pass gate
XO4AP daclateb daclate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to pass gate
XO4TN daclatet vdd daclate vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to inverter
XO4TP daclatet vss daclate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to inverter
XO4BN pdac daclateb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two NAND inputs
XO4BP pdac daclateb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two NAND inputs
XO4CN pdacb daclatet vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two NAND inputs
XO4CP pdacb daclatet vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two NAND inputs

* wire loads, internal nodes in a 40 um by 20 um cell
Cwclkb clkb vss 2f
Cwclkbuf clkbuf vss 2f
Cwraw1 raw1 vss 2f
Cwraw2 raw2 vss 2f
Cwdelay11 delay11 vss 2f
Cwdelay12 delay12 vss 2f
Cwrestore1 restore1 vss 2f
Cwdelay13 delay13 vss 2f
Cwdelay21 delay21 vss 2f
Cwdelay22 delay22 vss 2f
Cwrestore2 restore2 vss 2f
Cwdelay23 delay23 vss 2f
Cwearly1 early1 vss 3f
Cwearly2 early2 vss 3f
Cwlate1 late1 vss 3f
Cwlate2 late2 vss 3f
Cwvinlate vinlate vss 2f
Cwdaclate daclate vss 2f
Cwp1d p1d vss 3f
Cwp2d p2d vss 3f
Cwretime retime vss 2f
Cwretimeb retimeb vss 2f
Cwmasterset masterset vss 1f
Cwmasterreset masterreset vss 1f
Cwmaster master vss 1f
Cwmasterb masterb vss 1f
Cwslaveset slaveset vss 1f
Cwslavereset slavereset vss 1f

* wire loads, outputs routed about 100 um to the integrator switches
Cwp1 p1 vss 10f
Cwp1b p1b vss 10f
Cwp2 p2 vss 10f
Cwp2b p2b vss 10f
Cwpvin pvin vss 10f
Cwpvinb pvinb vss 10f
Cwpdac pdac vss 10f
Cwpdacb pdacb vss 10f
Cws s vss 10f
Cwsb sb vss 10f

.ends leotrim_clkgen
