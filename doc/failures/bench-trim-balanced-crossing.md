# Balanced cells in the trim reading at ff_1v62_85

At the ff_1v62_85 crossing the trim bench read 1.4979 mA at code 15, walked the code to 31 and stopped at 1.6377 mA, outside 2.00 mA +-2 % (signoff sim corners/crossings.toml trim --corner ff_1v62_85). A scratch DC sweep of the same trim deck showed every cell resolved at CLK = 0 and 0.81 V, and all nineteen cells balanced at CLK = AVDD, with SWP and SWN both at 0.834 V, where the full scale is read. Without an event-driven instance in the deck, ngspice restarts each DC point from junction defaults, and at this corner the restart landed on the balanced state. The circuit delivers its current there: the crossing deck, which runs the same search with its data lines high, read 1.9329 mA at code 15 and trimmed to 2.0058 mA at code 18, and the start-up transient settled at 1.9329 mA. The trim search must continue each point from the last and reject a reading with any switch gate between 10 % and 90 % of AVDD, as its design calls for; until then the trim bench fails at this crossing.
