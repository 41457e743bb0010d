Planted Rz fault stopped by its own build
=========================================

Once `make layout` was made to fail on a mismatched extraction, the planted fault of Rz drawn a
tenth as long no longer counted as caught. Its build was `make layout`, and the extraction's LVS
compares the length of the res_high_po body, so the build stopped on "XRZ is res_high_po W=1.41
L=30 in the schematic and W=1.41 L=3 in the layout" and signoff took the failed build as no
catch. Before, the Makefile echoed the mismatch and went on, and the fault was left to ota_pm.

The Magic step is now a target of its own, `make gds`, which `make layout` runs first, and the
fault builds with `make gds` alone. Signoff then extracts the faulty GDS itself, and ota_pm fails
at all five corners, 43.4 degrees at ff_hot against 66.5 on the clean core (leotrim_ota run,
extracted). A normal build still stops on any mismatch.
