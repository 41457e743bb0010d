Gain lost at the fast, hot, low-supply crossing
===============================================

The first crossings run found 54.2 dB of OTA gain at ff, 1.62 V and 125 C on the first drawn
core (ota_ac, extracted), 55.4 dB on its schematic, against the 60 dB row. The same devices
gave 61.5 dB at ff_hot, where the supply is 1.98 V.

The input pair was squeezed. Its bulk is on vdd, so at 1.62 V its threshold is lower and the
tail sits at 1.00 V instead of 1.06 V, while the 3.6/3 um load mirror held the mirror node at
0.80 V, because its Vgs is large when fast and hot (saturation voltage 0.31 V). That left the
pair 0.18 to 0.20 V across it against a saturation voltage of 0.12 V. Its output conductance
rose to ten times the mirror's, and the first stage's gain fell from 31 to 15. The short M6
took the rest at 0.5 V out, and M7 at 1.3 V out.

The load mirror is now 14.4/6 um. The doubled W/L lowers the mirror node to 0.69 V when fast and
hot, which gives the pair 0.37 V, and the longer channel keeps its offset share down (review
case R10). M6 follows it at 20/1.5 um, with more output resistance and a lower saturation
voltage at 0.5 V out. The crossing now gives 74.4 dB on the schematic (ota_ac, ff at 1.62 V,
125 C, low res and cap), with its lowest point at 1.3 V out. We kept the case in the crossings
configuration, which runs it with every other crossing (make crossings).
