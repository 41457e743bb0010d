Lone gate pads of the short switches
====================================

The first GDS of the drawn core gave 40 KLayout errors of m1.6 (metal1 area under 0.083 um2)
and the same from Magic's met1.6. The kit's MOSFET generator puts a poly contact with its own
metal1 pad at both ends of every finger, and at l=0.15 that pad is 0.29 x 0.23 um (0.067 um2).
The script only joined the top pads with its gate bar, so every bottom pad of the trim logic and
switch devices stood alone. We now draw the same metal1 bar over the bottom pads as well, which
also ties each gate from both ends. The longer devices have pads wide enough to pass on their own.
