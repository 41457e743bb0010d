Second stage current set by the pbias mirror's finger width
===========================================================

With MB4 first drawn as three fingers of 3.65 um, the modulator on the extracted core drew
0.153 mW at tt (ones, 272 cycles) against 0.172 mW on the schematic, about 11 uA less. The
kit's pfet_01v8 model is binned by finger width, and MB4 and the M7 array then sat in different
bins (3.65 um against 15.05 um fingers), where the schematic's single fingers (10.95 and 60.2 um)
share the widest bin, so the 1:22 ratio of the second stage moved. MB4 is now drawn as one
10.95 um finger beside M7, and ota_pm at ff_hot rose from 55.2 to 58.2 degrees on the
extraction. A mirror must be drawn with the finger width of its schematic devices, or both
sides with the same finger width.
