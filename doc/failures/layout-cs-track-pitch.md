# Common-source tracks over 150 fF

The first cut of the shielded routing put a metal3 line every 0.75 um across each unit column, shields and tracks alternating, so that eight track slots fitted a group column and the crowded LSB columns found room. Its fifteen MSB common-source nets came to 152 fF to 155 fF of extracted wiring, over the 150 fF bound, because every track ran the full height 0.35 um from a shield on each side.

The lines now sit every 1.5 um: shields over the AVSS strap (B) and halfway between straps (D), tracks between them (A and C), 1.1 um from each shield. A group column then holds four metal3 tracks, which is what its four MSB cells need, and the two LSB columns, which carry three MSB cells and up to four LSB cells, take the first LSB cell of each unit column in metal2 under its D shield. The MSB nets came to 126 fF to 131 fF (93645d9), and to 121 fF to 126 fF with the metal4 straps narrowed to 2 um (6a47f9d).
