# Settling with shielded common-source nets

The redrawn current_array first kept the switches of the first array (MSB pair W = 1.5 um, L = 0.15 um). Its fifteen MSB common-source nets carried 126 fF to 131 fF each, against 66 fF to 161 fF before, yet the extracted full-scale step settled in 1.415 ns at tt_1v80_27 and 1.629 ns at ss_1v62_m40, against 1.150 ns and 1.341 ns before and the 1.5 ns row (`signoff sim signoff/csdac.toml step` at both corners on 93645d9).

The cause is the shielding. In the first array the tracks of neighbouring cells ran 0.35 um apart and 589 fF of the common-source capacitance lay between cells. In a full-scale step every cell's common-source node moves the same way at the same time, so that coupling took no charge, and a cell behaved as if it carried about 40 fF. Behind AVSS shields nearly all of the 128 fF is to AVSS and has to be charged through the switch, whose source conductance sets a second pole of about 0.2 ns behind the 115 ps output pole. A copy of the run with the MSB common-source capacitance to AVSS scaled by 0.4 settled in 1.20 ns at tt_1v80_27, which confirmed the cause.

The track geometry could not remove enough of it. Every MSB track runs the full height so that the cells match, and the cells at the top and bottom group rows need that height anyway. Narrower metal4 straps, narrower tracks and no shields between the bars together took off about 20 fF, and a copy of the ss_1v62_m40 step deck with 40 % less capacitance to AVSS still settled in 1.46 ns. The fix is in the switches, whose gm sets the pole. With twice the W/L in every switch pair (MSB pair W = 3 um, L = 0.15 um) the step settled in 1.203 ns at tt_1v80_27 and 1.304 ns at ss_1v62_m40 (6a47f9d), but the gate feedthrough grew with the gate-drain capacitance, from 0.395 fC to 0.66 fC a unit at tt_1v80_27, and the model's SFDR at bin 61 fell to 49.49 dBc at ff_1v98_85, below the 50 dBc stretch row (CI run of e1c9666, which also ended on the static crash of design review R42). At 1.5 times the first W/L (MSB pair W = 2.25 um, L = 0.15 um, and the LSB pairs scaled to their currents, so that every cell keeps about the same turn-on voltage) a scratch run gave 1.387 ns at ss_1v62_m40 and 50.34 dBc at bin 61 at ff_1v98_85, and that size is kept. The MSB switch gm at ss_1v62_m40 rises from 0.69 mS to 0.96 mS and its on overdrive falls from 0.28 V to 0.21 V.
