# Master-slave hand-off in the nested DC sweep

The static bench sweeps CLK inside the code sweep, so that each cell flip-flop takes its code through master and slave. In DC the rising CLK step cannot be followed: the two clock inverters turn CK into a step, the slave pass gates close onto a slave that still holds the old code, and with no capacitance to decide, Newton lands on either state of the master latch, which has no input while CLK is high. At tt_1v80_27 every LSB cell that should turn on was read off (2,432 wrong cell states over the 256 codes with two CLK points a code, 12 of 12 over the first eight codes with three points a code, signoff sim of the static bench and plain ngspice runs of it). With KLU, the gmin stepping that most points fell back to also left holding latches balanced (2,413 wrong states with four CLK points a code). The same flip-flop captures every code in the transient benches (tone and step at tt_1v80_27), so this is a limit of the DC method, not of the cell. The bench now checks the first four codes before it runs the whole transfer and writes no transfer when a cell is wrong, so the INL, DNL and full-scale rows stay open. The transfer bench clocks one code every 5 ns through the same cells in a transient instead. It held every cell state and gave an INL of 0.0033 LSB and a DNL of 0.0037 LSB at tt_1v80_27 without mismatch (plain ngspice run of the transfer deck, schematic), but it took 1,275 s on a shared machine, too long for the 33 runs of sign-off. With mismatch the DC hand-off sometimes lands on the right state, so some static runs pass the first four codes and sweep on.
