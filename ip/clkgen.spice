* Two-phase non-overlapping clock generator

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
* S4 are open and both delayed phases are low, and neither mux below can glitch.
XR1N swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pin buffer
XR1P swapb swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pin buffer
XR2N retimeb p2d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local clock
XR2P retimeb p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clock
XR3N retime retimeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local clock
XR3P retime retimeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clock
XR4N master retime swapb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master open in phase 2
XR4P master retimeb swapb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master open in phase 2
XR5N masterb master vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master latch
XR5P masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master latch
XR6N masterkeep masterb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master latch
XR6P masterkeep masterb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master latch
XR7N master retimeb masterkeep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master hold
XR7P master retime masterkeep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master hold
XR8N slave retimeb masterb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave open after p2d falls
XR8P slave retime masterb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave open after p2d falls
XR9N slaveb slave vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave latch
XR9P slaveb slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave latch
XR10N slavekeep slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave latch
XR10P slavekeep slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave latch
XR11N slave retime slavekeep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave hold
XR11P slave retimeb slavekeep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave hold
XR12N s slaveb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 gates, routed to the network
XR12P s slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 gates, routed to the network
XR13N sb s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 14 gates, routed to the network
XR13P sb s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 14 gates, routed to the network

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
Cwswapb swapb vss 1f
Cwretime retime vss 2f
Cwretimeb retimeb vss 2f
Cwmaster master vss 1f
Cwmasterb masterb vss 1f
Cwslave slave vss 1f
Cwslaveb slaveb vss 1f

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
