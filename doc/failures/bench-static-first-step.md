# Wrong masters after the first operating point of a sweep

The first static sweep of the twenty cell states started at step 0 (every line low). At tt_1v80_27 with KLU, every one of the nineteen cells was read on at step 0 and every later step was right (plain ngspice run of the static deck, schematic, no mismatch). The operating point at the first point of an analysis, found by gmin stepping, had left the masters in the wrong state, and the ramp passed that state on to the slaves. The sweep now starts with step -1, which sets every line high and is never read, so every flip-flop turns over before step 0 is read.
