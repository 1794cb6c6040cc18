# Balanced slave latches at the operating point

The first trim search read the full scale from a lone operating point. At ss_1v62_m40 it found 0.357 mA at code 15 and walked the code to 31, because with CLK low every slave latch holds and the operating point left each one balanced (S and SB both near 0.64 V), so both switches of every cell were half on and the cascode nodes were starved (signoff sim of the trim deck at ss_1v62_m40; a plain ngspice run of the same deck without the PDK's hsa compatibility mode happened to land on a resolved state). Nodesets did not help, because they are dropped once ngspice falls back to gmin stepping. The trim search now reads each full scale at the end of a DC sweep of CLK from 0 to AVDD, which passes each master's defined state through the slave. Transients hold the slaves with .ic during their operating point instead; without that the crossing deck at tt_1v80_27 started from the balanced state, and the recharge of the cascode nodes kicked VBC up by 0.32 V with a recovery of hundreds of nanoseconds.
