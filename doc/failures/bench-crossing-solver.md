# Solver of the crossing and startup benches

The crossing bench simulates the whole core with the extracted current_array (8,990 circuit equations) for 7.5 ns. With Sparse its operating point failed Newton and dynamic gmin stepping and completed only by true gmin stepping, and each Newton iteration of the transient cost about 27 ms. KLU alone stopped the transient at its first time point in earlier runs (doc/failures/bench-klu-extracted-start.md). With KLU and a 1 Tohm shunt from every node to ground (`.options klu rshunt=1e12`) the operating point completes by dynamic gmin stepping at tt_1v80_27 and ss_1v62_m40 and by plain Newton at ff_1v98_85, the transient takes the same time points and iterations, and an iteration costs about 16 ms. The shunt carries less than 2 pA a node. The crossing bench now uses KLU with the shunt, and the startup bench, whose operating point at AVDD = 0 needs no help, uses KLU alone.

## 1. Crossing bench at tt_1v80_27

The two runs below are hand runs of the deck that `signoff sim signoff/csdac.toml crossing --corner tt_1v80_27` wrote at commit f205d89 (extracted array, trim code 15), differing only in the solver line, run side by side with sign-off's start-up file (hsa mode) and `rusage all`. Three to four other simulations shared the 8-core machine (load 4.0 to 5.1).

| Solver | Operating point | Iterations, operating point | Iterations, transient | Time points | Transient | Time an iteration | Whole deck |
|---|---|---|---|---|---|---|---|
| Sparse | true gmin stepping | 703 | 9,691 | 3,812 | 264 s | 27.3 ms | 385 s |
| KLU, rshunt = 1e12 | dynamic gmin stepping | 320 | 9,692 | 3,812 | 154 s | 15.9 ms | 177 s |

In the Sparse transient the factor and solve took 98 s and the device load 141 s, against 19 s and 110 s with KLU. The figures agree to the last printed digit except the least LSB margin and the dip, which differ by 0.001 mV and 0.0001 mV.

Three other settings were run by hand on the same deck at tt_1v80_27, beside three to four other simulations. KLU without the shunt no longer stops at the first time point, and gave the same figures as KLU with it. What changed since the earlier runs was not traced. The shunt is kept, because it is what was run at every corner and it costs nothing. Bypass saved 10 % of the transient but took more iterations and moved the figures by up to 2.8 mV, and reltol = 1e-3 saved only 3 % of the iterations, so neither is used.

| Setting | Operating point | Transient iterations | Transient | crossing_margin_mv | lsb_crossing_margin_mv | stack_margin_mv | source_node_dip_mv |
|---|---|---|---|---|---|---|---|
| KLU, rshunt = 1e12 (kept) | dynamic gmin stepping | 9,692 | 154 s | 265.564 | 259.715 | 105.674 | 5.8363 |
| KLU alone | dynamic gmin stepping | 9,691 | 140 s | 265.564 | 259.716 | 105.674 | 5.8362 |
| KLU, rshunt, bypass = 1 | dynamic gmin stepping | 11,606 | 140 s | 265.089 | 259.014 | 102.827 | 5.6117 |
| KLU, rshunt, reltol = 1e-3 | dynamic gmin stepping | 9,362 | 136 s | 265.564 | 259.716 | 105.674 | 5.8365 |

## 2. Figures at the three corners

The figures below compare the clean-clone CI run of 455a8a4 (Sparse) with `signoff sim` runs of the KLU deck with the shunt, all on the extracted array. At tt_1v80_27 the KLU figures come from the crossing deck of `signoff sim signoff/csdac.toml model --corner tt_1v80_27`, which runs the same deck with a waveform dump added, and at ss_1v62_m40 and ff_1v98_85 from `signoff sim signoff/csdac.toml crossing --corner ss_1v62_m40,ff_1v98_85 -j 2`.

| Figure | tt, Sparse | tt, KLU | ss, Sparse | ss, KLU | ff, Sparse | ff, KLU |
|---|---|---|---|---|---|---|
| trim code | 15 | 15 | 23 | 23 | 5 | 5 |
| crossing_margin_mv | 265.6 | 265.564 | 239.7 | 239.675 | 279.6 | 279.575 |
| lsb_crossing_margin_mv | 259.7 | 259.715 | 250.7 | 250.67 | 250.5 | 250.476 |
| lsb1_crossing_margin_mv | 259.716 | 259.715 | - | 250.78 | - | 250.476 |
| lsb2_crossing_margin_mv | 273.976 | 273.976 | - | 266.53 | - | 261.666 |
| lsb4_crossing_margin_mv | 275.849 | 275.849 | - | 267.44 | - | 273.888 |
| lsb8_crossing_margin_mv | 269.623 | 269.623 | - | 250.67 | - | 272.082 |
| source_node_dip_mv | 5.8 | 5.8363 | 4.1 | 4.1254 | 7.7 | 7.676 |
| stack_margin_mv | 105.7 | 105.674 | 123.8 | 123.76 | 98.7 | 98.681 |
| clock_to_crossing_ns | 0.349 | 0.348849 | 0.508 | 0.50825 | 0.279 | 0.278561 |
| switch_fall_ns | 0.058363 | 0.058363 | - | 0.06568 | - | 0.052489 |
| clock_buffer_ns | 0.099254 | 0.099254 | - | 0.12963 | - | 0.086386 |

The tt Sparse column gives the CI figures rounded as published and, where these were not published, the figures of `signoff sim` of the Sparse deck at tt_1v80_27 (f205d89), which agree with the CI run to every published digit. Sparse was not run again at ss_1v62_m40 and ff_1v98_85.

The KLU transient took 9,692 iterations at tt_1v80_27, 10,060 at ss_1v62_m40 and 10,189 at ff_1v98_85, each over 3,812 points. The crossing deck took 175 s at tt_1v80_27, 192 s at ss_1v62_m40 and 179 s at ff_1v98_85 beside three to five other simulations, against 442 s for the Sparse deck at tt_1v80_27 beside five. The trim search before it took 43 s, 148 s and 50 s.

## 3. Step limit

The deck gives no tmax, so the 2 ps step of `.tran 2p 7.5n` bounds every step, and every run above took exactly that grid (3,812 points, none rejected). Hand runs with KLU and the shunt at tt_1v80_27 gave the figures below with a larger limit.

| Step limit | Points | Transient iterations | Transient | crossing_margin_mv | lsb1 / lsb2 / lsb4 / lsb8 (mV) | source_node_dip_mv | switch_fall_ns | clock_to_crossing_ns |
|---|---|---|---|---|---|---|---|---|
| 1 ps | 7,562 | 18,089 | 277 s | 265.585 | 259.660 / 273.994 / 275.822 / 269.643 | 5.8370 | 0.058335 | 0.348843 |
| 2 ps | 3,812 | 9,692 | 154 s | 265.564 | 259.715 / 273.976 / 275.849 / 269.623 | 5.8363 | 0.058363 | 0.348849 |
| 5 ps (kept) | 1,589 | 5,029 | 79 s | 265.482 | 259.920 / 274.173 / 275.845 / 270.051 | 5.8365 | 0.058501 | 0.348888 |
| 10 ps | 877 | 3,042 | 47 s | 265.329 | 259.852 / 273.090 / 276.222 / 269.615 | 5.8268 | 0.059205 | 0.348792 |

Halving the step to 1 ps moved no figure by more than 0.06 mV or 0.03 ps, so the 2 ps run is close to its limit. A 5 ps limit moved the LSB margins by up to 0.43 mV and the switch fall by 0.14 ps, and a 10 ps limit moved them by up to 0.89 mV and 0.84 ps. The crossing voltage is read by linear interpolation where SWP and SWN cross, high on a fast edge, so the error grows with the step.

The clean-clone CI run of 49029be took 164 core-minutes, above the 150 allowed, so the deck now limits its step to 5 ps (`.tran 2p 7.5n 0 5p`), which halves the iterations of the seven crossing decks of a CI run (three of the crossing bench, three of the model bench and one of its planted fault). `signoff sim -j 3 signoff/csdac.toml crossing` at the three corners with the 5 ps limit (eight or more simulations sharing the machine) gave the figures below against the 2 ps runs of the clean-clone CI run of 1368ffb. The largest move is 0.8 mV on a margin of 262 mV, 0.3 %, and the worst margins of the two rows moved by 0.10 mV (MSB, ss_1v62_m40) and 0.09 mV (LSB, ss_1v62_m40). The model bench at tt_1v80_27 gave the same SFDR at bins 13 and 61 (58.31 and 54.17 dBc), MSB delays of 348.5 and 348.9 ps against 348.4 and 348.8 ps, and glitch charges within 0.0004 fC.

| Figure | tt 2 ps / 5 ps | ss 2 ps / 5 ps | ff 2 ps / 5 ps |
|---|---|---|---|
| MSB crossing margin (mV) | 265.564 / 265.48 | 239.675 / 239.77 | 279.575 / 279.36 |
| LSB 1 / 2 / 4 / 8 crossing margin (mV) | 259.715 / 273.976 / 275.849 / 269.623 against 259.92 / 274.17 / 275.85 / 270.05 | 250.779 / 266.53 / 267.441 / 250.669 against 250.67 / 266.46 / 267.43 / 250.58 | 250.476 / 261.666 / 273.888 / 272.082 against 250.58 / 262.43 / 274.7 / 272.72 |
| Common-source dip (mV) | 5.8363 / 5.8365 | 4.1254 / 4.1158 | 7.676 / 7.676 |
| Least stack margin (mV) | 105.674 / 105.67 | 123.76 / 123.76 | 98.681 / 98.681 |
| CLK to crossing (ns) | 0.348849 / 0.34889 | 0.50825 / 0.50822 | 0.278561 / 0.27868 |
| Switch fall (ps) | 58.363 / 58.501 | 65.68 / 65.879 | 52.489 / 52.66 |
| Transient iterations | 9,692 / 5,029 | 10,060 / 5,042 | 10,189 / 4,776 | The length of 7.5 ns is kept too, because the model bench reads the glitch of the third edge (5.5 ns) over 1.9 ns.

## 4. Startup bench

The startup bench runs two 10 us transients of the same core, each of about 1,400 points under its 10 ns step limit, from an operating point at AVDD = 0 that converges directly with either solver. The two runs below are hand runs of the deck that `signoff sim signoff/csdac.toml startup --corner tt_1v80_27` wrote at f205d89, with `rusage all`, side by side beside three to four other simulations (load 3.1 to 5.1).

| Solver | Transient iterations, both runs | Device load | Factor and solve | Transient, both runs | Whole deck | settle_us |
|---|---|---|---|---|---|---|
| Sparse | 11,500 | 98 s | 32 s | 148 s | 159 s | 1.50081 |
| KLU | 11,239 | 91 s | 17 s | 126 s | 136 s | 1.50073 |

Device evaluation sets most of the cost here, so KLU saves about 14 % of the run. The runs below were not side by side, and their times compare only roughly: `signoff sim` of the KLU deck at each corner, against hand runs of the Sparse deck at ss_1v62_m40 and ff_1v98_85.

| Corner | Solver | Transient iterations, both runs | Transient, both runs | Whole deck | settle_us |
|---|---|---|---|---|---|
| tt_1v80_27 | KLU | 11,239 | 142 s | 155 s | 1.50073 |
| ss_1v62_m40 | Sparse | 12,806 | 166 s | 180 s | 1.50125 |
| ss_1v62_m40 | KLU | 13,085 | 159 s | 173 s | 1.50123 |
| ff_1v98_85 | Sparse | 9,460 | 122 s | 136 s | 1.38424 |
| ff_1v98_85 | KLU | 9,449 | 119 s | 134 s | 1.38425 |

At 4 digits settle_us is 1.501, 1.501 and 1.384 us with either solver, as in the CI run of 455a8a4. The 0.08 ns between the solvers at tt_1v80_27 comes from the way the figure is read (doc/failures/bench-startup-clock-glitch.md). A 50 ns step limit halved the iterations but moved settle_us at tt_1v80_27 to 1.50125 us, by the same cause, so the 10 ns limit is kept.

## 5. Loop bench

The loop bench holds only the bias cells and a lumped array load (253 equations, no extracted array), and takes about 2 s a corner, most of it reading the netlist. Its operating point converges directly at tt_1v80_27 and ff_1v98_85 (12 and 10 iterations) and by dynamic gmin stepping at ss_1v62_m40 (532 iterations, 0.08 s). It is left as it is. `signoff sim` of the loop bench gave 93.04, 95.93 and 91.15 degrees of phase margin at tt_1v80_27, ss_1v62_m40 and ff_1v98_85, as in the CI run of 455a8a4.

## 6. Model bench lanes

The model bench runs the crossing deck in its first lane, after the trim search, and the DC cell runs and the step deck in its second. `signoff sim signoff/csdac.toml model --corner tt_1v80_27` with the KLU crossing deck gave the same figures as the CI run of 455a8a4 (58.31 dBc at bin 13, 54.17 dBc at bin 61, 348.4 ps and 348.8 ps to the MSB crossing, glitch charges of -0.3946, 0.3481, 0.3504 and -0.2772 fC), beside three to four other simulations. The lanes took the times below.

| Lane | Runs | Time |
|---|---|---|
| first | trim search 43 s, crossing deck (KLU) 175 s | 219 s |
| second | DC cell runs 167 s, step deck (Sparse, operating point by true gmin stepping) 298 s | 465 s |
| after both | Icarus, bins 13 and 61 | 5 s |

A hand run of the same step deck with KLU and the shunt took 129 s with settling of 1.15028 ns and 1.14947 ns. With that deck the second lane would take about 296 s, still the longer, and the present order of the lanes stays the better one: running the step deck after the trim search and the crossing deck after the DC cell runs would take about 342 s.
