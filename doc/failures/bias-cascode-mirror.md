# Cascode bias mirror in triode when cold

The first cascode_bias used a pfet_01v8 W=2 L=2 diode to turn IBC around. Its source-gate voltage reached 1.49 V in the ss_1v62_m40 operating-point run, so the NMOS copy MB had 0.13 V across it and fell into triode, and the level shift under the cascode replica was 0.28 V against 0.33 V at tt_1v80_27. The PMOS pair MD, ME is now pfet_01v8_lvt W=4 L=2, and MB keeps 0.64 V at that corner.
