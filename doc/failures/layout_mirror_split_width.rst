Load mirror drawn at twice its width
====================================

The first LVS run failed on XML1 and XML2, each W=3.6 in the schematic and W=7.2 in the
layout. The mirror is interdigitated as two single-finger halves of each device (A B B A), but
the size table gave the halves the schematic's two fingers each. Every device in the script
now takes its finger width as the schematic's w divided by the table's nf, whatever number of
fingers a row draws, so a resized mirror keeps its halves right. The same slip had drawn the
cross-quad's dummy fingers 60 um wide, which LVS does not see since shorted dummies are dropped.
