# Transient tolerance of the tone bench

XSPICE devices make ngspice lower trtol to 1 for the whole circuit, which slows every transient that holds the d_cosim logic. The tone and step decks therefore set xtrtol = 7. The tone bench was run once at tt_1v80_27 with each setting, on the same netlist and trim code (15), with the KLU option not yet in the deck and other simulations sharing the machine.

| Setting | SFDR (dBc) | SINAD (dB) | ENOB (bit) | Power (mW) | Run time (s) |
|---|---|---|---|---|---|
| xtrtol = 7 | 58.12 | 49.88 | 7.993 | 4.863 | 993 |
| trtol = 1 | 58.09 | 49.85 | 7.988 | 4.862 | 1865 |

The SFDR differs by 0.03 dB, inside the 1 dB allowed, so xtrtol = 7 stays in the tone and step decks. The step bench was not run with trtol = 1, so its settling time has no such comparison yet.
