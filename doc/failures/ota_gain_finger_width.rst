Gain lost to the finger widths of the load mirror and M6
========================================================

The first extracted core gave 56.4 dB at ff_hot and 59.8 dB at ss_hot with vout at 0.5 V
(ota_ac, extracted), against 62.4 and 65.5 dB on the schematic, so ota_gain failed at two
corners although no device size had changed. The script drew the load mirror as two 1.8 um
halves of each device and M6 as two 3 um fingers, where the schematic has single 3.6 um and
6 um devices. The kit's nfet model is binned by finger width, so the drawn devices took other
bins, and the mirror's Vgs and M6's current density no longer matched. Stage1 then sat 18 mV
higher at ff_hot and M6 lost its headroom at the low end of the swing. Putting the drawn
widths into a copy of the schematic gave the same loss (57.4 dB at ff_hot, ota_ac, schematic).

The load mirror and M6 are now drawn as single fingers at the schematic's widths, the mirror
pair between two dummies. The extracted core gives 61.5 dB at ff_hot and 65.0 dB at ss_hot
(ota_ac, extracted), and its phase margin rose from 58.2 to 59.2 degrees at ff_hot (ota_loop,
extracted). A mirror split into fingers must keep every finger in the schematic's bin, or the
schematic must give the fingers as drawn.
