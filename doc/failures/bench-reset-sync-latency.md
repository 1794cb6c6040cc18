# Reset synchronizer delays the first code

The step deck was first shortened to three cycles of code 0 before the full-scale code, on the assumption that the first code after RST_N reaches the cells two edges after it is sampled. The logic's two-stage reset synchronizer holds the input register until edge 3, so the output stayed at the reset code (128) until edge 6 and the measured step started one cycle after the edge that the deck read, which gave a settling time of 3.44 ns instead of about 1.01 ns (scratch run of the step deck at tt_1v80_27, trim code 15, greatest logic delay). The step deck now holds code 0 for five cycles, so that the cells hold code 0 from edge 6 before code 255 reaches them at edge 7, and the tone deck starts its record at edge 8, two cycles after the first code of the tone reaches the cells.
