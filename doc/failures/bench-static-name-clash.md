# Control vector shared with the trim search

The first static deck wrote cells.dat with the step number in its first row only. Its vector step_now had the name of a vector that the trim search creates before its first analysis, which ngspice keeps in the constant plot, so the assignment after the sweep went to that one-point vector. The sweep's own vectors now have names that the trim search does not use.
