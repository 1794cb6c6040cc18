# Clock-to-crossing delay of the first switching cell

The first cut took 0.81 ns from the CLK pin to the switch crossing at ss_1v62_m40 (ss_1v62_m40 transient of the crossing deck), against 0.6 ns. The clock buffer (2 and 8 um nfets) took 0.23 ns into the nineteen flip-flops and the clock wire, the flip-flop slave waited on a slow CKB, and the two minimum-size delay inverters of the driver held the falling output until the crossing was within 9 mV of AVDD. The clock buffer was widened to 6 and 24 um, the clock inverter, master inverters, slave gates and output inverters of the flip-flop to 1.26 um, the delay inverters to 0.84 um, and the feedback pfets of the driver NANDs were made minimum size to unload the delay chain. The same transient then gave 0.53 ns with the crossing still 245 mV above the switch turn-on voltage.
