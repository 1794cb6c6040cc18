# Supply level inside the crossing deck's control block

The first sign-off run of the crossing deck at tt_1v80_27 printed no figures, because the .control block used vdd, which is a netlist parameter and not a vector there, so every threshold measure failed. The deck now copies the supply into a vector with .csparam supply = {vdd}. The scratch runs had passed only because their wrapper defined that vector itself.
