# Cost of a DC point of the whole core

A DC point of the whole core (about 8,100 equations) needs dynamic gmin stepping, or with the Sparse solver about 80 Newton iterations, and costs about half a second either way (plain ngspice runs of the static deck over 8 codes at tt_1v80_27: 38 s with KLU, 60 s with Sparse). B-source or E-table decoders of the swept code made more points fail than plain sources did, and finer CLK steps or ramped data lines made the sweep slower, not faster. The static bench therefore sweeps CLK at two points a code, 512 points in all, with the Sparse solver, because with KLU most points fell back to gmin stepping, which can leave a holding latch balanced (see the note on the master-slave hand-off).
