Phase margin lost to the drawn mirror and stage1 nodes
======================================================

The first extracted core gave 53.5 degrees at ff_hot in ota_loop (phase 1), against 61.6 on
the schematic with its estimated wire loads. Magic found about 140 fF of wiring on each of the
mirror and stage1 nodes where the schematic had 20 and 25 fF, 34 fF of it between the two nodes
themselves, because their vertical trunks and channel tracks ran side by side the whole height
of the core and both buses ran along both rows of trim units. The extra load lowers the mirror
pole, which sits close to the crossover at ff_hot.

We made three changes in layout/ota.tcl. The A units (drains on the mirror node) and the B
units (drains on stage1) are now in rows of their own, one above the other, so each bus runs
along one row. The trunks of the loop's nodes sit nearest the devices, with vdd and vss between
mirror and stage1, which brought their coupling down to 6 fF. M6, Rz and Cc sit together at
the left of the top row, next to the load mirror, which shortened stage1's track there. The
extracted core then gave 55.2 degrees at ff_hot, with about 120 and 110 fF left on the mirror
and stage1 nodes. Drawing MB4 as one finger (see the note on the pbias mirror's finger width)
raised it to 58.2 degrees. Most of the remaining wiring is the length of the trim unit rows and
of the trunks, so a larger load mirror needs this row rechecked.
