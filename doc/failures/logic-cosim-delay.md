# Clock-to-output delay in d_cosim

The first cut of spice/logic_cosim.spice put a vector d_buffer after the d_cosim instance, and ngspice stopped with "Scalar connection expected" because d_buffer takes one input and one output. The d_cosim instance also refuses an output delay below 1 ps. The clock-to-output delay is now the delay parameter of the d_cosim model itself, less the input bridge delay and half the output edge, which the tt scratch transient of the logic deck at 400 MHz confirmed (0.519 ns and 1.754 ns measured at the L pins against 0.511 ns and 1.746 ns set, the rest being the 1 kohm into 5 fF).
