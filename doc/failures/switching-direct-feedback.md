# Switch driver without a feedback delay

Removing the two delay inverters from the driver, so that the two NANDs form a plain cross-coupled latch, saved only 85 ps and put the crossing 64 mV below the switch turn-on voltage, with an 88 mV dip of the common source node (ss_1v62_m40 transient of the crossing deck). A plain NAND starts to pull its output down once the other output passes an nfet threshold, about 40% of the swing, so the switches both turn off briefly. The two-inverter delay was kept and made faster instead.
