# Newton failure in the op-amp bias mirror

With MB1 and MB2 at W=1 L=2, every DC point of the bias cell alone needed dynamic gmin stepping, even for a 10 mV step of VREF (plain ngspice at tt_1v80_27 in the PDK's hsa mode, 6 of 6 points). Replacing parts of the cell one at a time isolated the NMOS mirror from the resistor-fed diode into the PMOS diode; W=1 L=1 and W=2 L=2 converged directly, W=2 L=4 with the same ratio did not, so the cause is the operating point of that mirror rather than its ratio. MB1 and MB2 are now W=2 L=2, which converges in 72 iterations for the same sweep and leaves the op-amp currents within a few percent.
