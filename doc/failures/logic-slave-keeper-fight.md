# Slave keeper fighting the pass gates in a DC sweep

With the slave driven through buffer inverters and a weak keeper that was always on, the static sweep at tt_1v80_27 with KLU still lost cells: at step 0 every master read 1 after CLK had risen, though it held 0 before, and a cell read before CLK fell showed both slave nodes at 0.72 V after it (plain ngspice run of the static deck, schematic, no mismatch, nodes of xflop0 printed at every point). Each slave overwrite was a fold, where the keeper's old state vanished as the pass gates opened, and Newton failed to cross it within the iteration limit, so the point restarted from junction defaults and every latch that held at that point took a random or balanced state. The keeper is now gated by the clock (a series nfet on CKB and pfet on CK in each keeper inverter), so it is off while the pass gates conduct and the slave has a single solution at every clock level.
