# Newton fails at the first points of a DC analysis

At ss_1v62_m40 the second and third points of every static analysis restarted from junction defaults, although no bench level changes between them, and each restart cost a stepping as long as the first point's (about 40 s on a shared machine). ngspice keeps maxord + 2 state vectors and rotates them at every point of a DC sweep, and the points that failed were exactly those whose state vector had not yet been written in the analysis: points 1 and 2 with the default maxord of 2, and point 1 alone with maxord = 1 (plain ngspice runs through the shared library of the first trim analysis, code 15, ss_1v62_m40 nominal, extracted array: 5,505 against 3,551 Newton iterations). The event output of the hold bridge never changed, and a d_pullup in place of the bridge, a 1 Tohm node shunt, KLU, reltol = 1e-3 and an analysis run without a reset all failed at the same points. Which device reads the unwritten vector was not found.

The static decks set maxord = 1, which has no other effect on a DC analysis, and the trim search reads every code in one analysis instead of two or three. With code 0 in block 0 instead of code 15, point 1 continued at ss_1v62_m40, nominal and sample 8 (same kind of runs).
