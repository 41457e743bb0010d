MIM capacitor too close to the channel below it
===============================================

With the routing tracks moved from 0.8 to 0.7 um apart to bring the core within 0.03 mm2, the
channel under the mirror row became 1 um shorter, and its topmost via2 pads and metal3 drops came
within 1.34 um of Cc. DRC failed on capm.11 (MiM cap spacing to unrelated metal3, 10 places,
Magic) and capm.2b_a (met3 bottom plate to metal3, 1.2 um, 5 places, KLayout), in the
leotrim_ota run. The layout script now lifts any row that holds a MIM by 1 um above the channel
below it. DRC and LVS then pass, at 27,208 um2.
