Source and drain stubs of one finger too close
==============================================

The first GDS gave 10 KLayout errors of m2.2 (metal2 spacing under 0.14 um) in the row of
trim logic and switches. At l=0.15 the source and drain strips sit 0.44 um apart, and the
script drew each metal2 stub with square ends that reached past its via by half the wire
width, which left 0.12 um between the source stub and the drain stub of one finger. The stubs
now end at the edge of their via1 pad, 0.18 um apart. Three short metal3 pieces (port trunks
that serve one channel only and the via stack of Cc's top plate) also failed m3.6 (metal3 area
under 0.24 um2); each is now drawn at least 0.8 um long.
