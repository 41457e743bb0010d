Via2 under the MIM capacitor
============================

Magic's full rules reported capm.8 - via2.4 (MiM cap spacing to via2) on Cc. The script
leaves every device terminal with a via2 stack onto its metal3 drop, and for Cc's bottom plate
that stack sat on the plate itself, under the capm layer. The bottom plate is metal3 already,
so its drop now starts from the plate without a via. KLayout's deck passed the same GDS, and
only Magic's full rules caught it.
