# Icarus runs once in an ngspice process

The first tone deck ran the trim search and then the transient in one ngspice process. Every analysis after the first printed "This VVP simulation has already run and can not be reused", and the logic then had no inputs or outputs, so the transient saw no codes (signoff sim of the tone deck at tt_1v80_27). A reset does not help. The tone and step benches are therefore command benches: benches/trimmed.py runs the trim deck in one process and each transient with the logic in another, from the header and netlist that signoff gives.
