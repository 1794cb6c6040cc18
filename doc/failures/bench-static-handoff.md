# Master-slave hand-off in the nested DC sweep

The static bench sweeps CLK inside the code sweep, so that each cell flip-flop takes its code through master and slave. In DC the rising CLK step cannot be followed: the two clock inverters turn CK into a step, the slave pass gates close onto a slave that still holds the old code, and with no capacitance to decide, Newton lands on either state of the master latch, which has no input while CLK is high. At tt_1v80_27 every LSB cell that should turn on was read off (2,432 wrong cell states over the 256 codes with two CLK points a code, 12 of 12 over the first eight codes with three points a code, signoff sim of the static bench and plain ngspice runs of it). With KLU, the gmin stepping that most points fell back to also left holding latches balanced (2,413 wrong states with four CLK points a code). The same flip-flop captures every code in the transient benches (tone and step at tt_1v80_27), so this is a limit of the DC method, not of the cell. The bench now checks the first four codes before it runs the whole transfer and writes no transfer when a cell is wrong, so the INL, DNL and full-scale rows stay open. A transient transfer (one code a 5 ns clock period) follows the hand-off correctly but takes about 30 minutes a run, too long for the 33 runs of sign-off.
