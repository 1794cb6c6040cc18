# Floating Miller plate breaks the loop bench operating point

With the Miller capacitor left open, its free plate has no DC path, and in the tt_1v80_27 run of the loop deck ngspice reported a singular matrix, failed gmin stepping and settled on a wrong operating point (fb at 0.36 V, first-stage output at 0.03 V). The phase margin it printed then came from that wrong point. The loop deck now sets rshunt to 1 Tohm, which gives every node a DC path, leaves the intact circuit unchanged, and lets the faulty circuit solve to its true operating point with a phase margin of -34 deg.
