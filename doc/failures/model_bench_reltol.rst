Wrong decisions in the model bench's transistor run at a looser reltol
======================================================================

To save CPU time, the model bench's 272-cycle transistor run was tried at reltol 3e-3 in place of
ngspice's default 1e-3. At tt (extracted) it took 243,505 Newton iterations against 306,147, kept
every D and the ones density of 0.750, and moved v(vout) at the end of each phase 2 by at most
1.2 mV. At ff_cold the same setting gave 5 wrong decisions (9 contradictions, up to 16.4 mV, each
on the fourth cycle of the 1110 pattern), and the run at the default reltol then gave none (worst
contradiction 4.5 mV). The looser 5e-3 moved the phase-2 ends by 5 mV at tt, and 1e-2 gave 42
wrong decisions there. The bench keeps the default reltol.
