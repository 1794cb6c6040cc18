# Long steps across linearize in the tone bench

With reltol raised to 1e-3 and no step limit, the tone bench at ss_1v62_m40 gave 49.09 dB of SINAD (7.862 bit) against 49.91 dB (7.998 bit) at reltol 1e-4 (signoff sim of the tone deck and a scratch run of the same deck at trim code 24). Raising xtrtol to 70 at reltol 1e-4 lost even more (48.71 dB), so the Newton tolerance was not the cause. The spectrum reads the output after linearize, which joins the simulated points with straight lines, and steps of up to 78 ps across the output's settling read as noise. The tone deck now holds the step to 39 ps, half the spectrum's grid, which gave 49.85 dB at ss_1v62_m40 and 49.92 dB at tt_1v80_27 for about 25 % more iterations.
