# Clock glitch in the startup settling figure

The startup bench takes settle_us as the last time at which the summed pin current crosses 1% of its final value. At tt_1v80_27 and ss_1v62_m40 that last crossing is not the bias start-up but the end of the glitch after the first of the three clock pulses at 1.5 us, which load the cell flip-flops. At ff_1v98_85 the current stays inside the band through the clock pulses, and the figure (1.384 us) is the bias's own settling.

The waveforms of two hand runs of the startup deck at tt_1v80_27 (deck written by `signoff sim signoff/csdac.toml startup --corner tt_1v80_27` at f205d89, extracted array, Sparse and KLU side by side) are summarized below.

| Event | VREF before AVDD | VREF with AVDD |
|---|---|---|
| Current within 1% for good before the clock | 1.395 us | 1.384 us |
| Glitch after the clock edge, greatest excursions | +39% and -29% | +39% and -29% |
| Last crossing of the 1% band, Sparse | 1.50081 us | 1.50073 us |
| Last crossing of the 1% band, KLU | 1.50073 us | 1.50073 us |

The glitch decays through steps of about 0.1 ns, in which the error alternates in sign from point to point (-1.34%, +0.24%, -0.53%, +0.59% from 1.50076 us in the Sparse run), the pattern of the trapezoidal rule on a capacitor current after a sharp edge. The point at which it last leaves the band therefore moves with the time steps: by 0.08 ns between the two solvers, and to 1.50125 us with a 50 ns step limit in place of 10 ns (KLU, same deck), where the alternation stayed near 1% until the clock's falling edge at 1.50125 us reset the step. The figure meets its row (5 us at most) by a wide margin in every case, but its digits after 1.50 us at tt_1v80_27 and ss_1v62_m40 describe the clock glitch and the solver, not the bias. Excluding the clock pulses from the band, or reading the current before 1.5 us, would give the start-up itself (about 1.39 us at tt_1v80_27). The measurement was left as it is.
