# LSB switch lengths off the drawing grid

The LSB switch pairs scaled to 1.5 times the first W/L came out at L = 0.455 um and L = 0.225 um. The PDK's device generator draws gates on a 0.01 um grid, so the layout held L = 0.46 um and L = 0.23 um, and LVS of current_array failed on the 1.1 % size difference (its tolerance is 1 %). The lengths and the LSB widths are now chosen on that grid (L = 0.46 um and 0.23 um, W = 1.12 um and 0.56 um), which moves each W/L by 2 % at most.
