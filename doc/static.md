# Static transfer and full-scale trim

## 1. Method

The static transfer of the core is measured in DC on the extracted current_array and the schematic of the other blocks, with each cell flip-flop's slave set by the bench (section 2). Each code's differential current is the sum of the currents of the cells that the code turns on, so the static bench sweeps only the twenty cell states that fix every code: every cell off (state 0), then line k alone on (state k + 1, k = 0 to 18). measure/linearity.py builds the 256 codes from these states, as the logic's output register decodes them (L0 to L14 thermometer, L15 to L18 binary), and reports the endpoint INL and DNL of the differential current. The transfer bench sweeps the twenty states and then all 256 codes in one run, on the same netlist and trim code, and its row cells_transfer_error holds the largest difference in output current between the two transfers to 0.02 LSB.

The benches and their files are listed below.

| Bench | Deck | Sweeps | Figures |
|---|---|---|---|
| static | benches/static.sp | trim codes, 20 cell states | trim_code, fs_untrimmed_ma, fs_ma, inl_peak_lsb, dnl_peak_lsb |
| transfer | benches/transfer.sp | trim codes, 20 cell states, 256 codes | as static, and cells_current_error_lsb, cells_inl_error_lsb, inl_cells_peak_lsb, dnl_cells_peak_lsb |
| trim | benches/trim.sp | trim codes | trim_code, fs_untrimmed_ma, fs_ma |

## 2. Continued DC sweep

The PDK runs ngspice in its hsa mode, which solves every point of a DC sweep from junction defaults unless the circuit holds an event-driven instance. The static sweep include therefore holds an adc_bridge that reads AVDD, whose output never changes, and every point then starts from the last one. A point that fails to converge still restarts from junction defaults, which costs time but, with the slaves set as below, not the state.

One bench source, vsweep, is swept in steps of 1 V, and bench B-sources decode its value into blocks of 10 points. Each block holds one step (cell state, code or trim code) and sets the nineteen data lines, the nineteen slave latches and the trim pins. CLK stays at 0, so every master follows its data line and every slave holds. In DC a holding latch has no history, and a clock edge swept through the clock buffer's threshold let points settle on the balanced solution or restart (the design-failure note on the static sweep's restarts, attempts 1 to 4). Each slave (nodes s and sb of cell_flop) is therefore set through 1 kohm to the level of its data line and to the inverse. The resistors overpower the clock-gated keeper, so every point has one solution, and where the slave holds the level it is set to they carry no current: the solution is the one that a clock edge would leave, and the cell check (section 4) reads every switch gate at a rail.

The switch driver is a cross-coupled pair of NAND gates fed by Q and QB, which holds its state where both are high. Every node that the bench sets therefore rises first and falls afterwards, so that a slave that turns over passes through both of its nodes high, Q and QB low and both switch gates high, a state with one solution. The phases of a block are given below.

| Phase | Data lines, slave settings and trim code |
|---|---|
| 0 to 3 | rising levels ramp to this block (a quarter of the swing a point) |
| 4 to 7 | falling levels ramp to this block; the trim code ramps over 0 to 7 |
| 8, 9 | this block, read at 9 |

Every state or code sweep starts with a block that turns every cell off and is never read; it holds the operating point from which the first read block continues. Every bench level is a fraction of V(AVDD), so that source stepping at the first point of an analysis scales it with the supply.

## 3. Solver and limits

The static, transfer and trim decks use the Sparse solver with itl2 = 400. With KLU every point of the state sweep restarted from junction defaults at tt_1v80_27 (plain ngspice run of the static deck, extracted array). The circuit is reset before every analysis, because source stepping at the first point of a second analysis failed where the same analysis converged in 433 iterations after a reset (tt_1v80_27). The first point of each trim analysis costs 4 s to 6 s: above 1.7 V it goes straight to source stepping (options noopiter and gminsteps = 0, given again after each reset), and at 1.62 V dynamic gmin stepping is the faster. A continued point costs about 0.2 s. At tt_1v80_27 two points of the state sweep, where the slaves of the LSB cells 16 and 17 turn off, still fail Newton and restart (the design-failure note, section 5). Source stepping took 25 s to 130 s for each such restart, and dynamic gmin stepping, which falls back to true gmin stepping there, about 20 s, so the state and code sweeps use gmin stepping at every supply (`option gminsteps=1` after their reset): the tt_1v80_27 nominal run took 136 s that way against 315 s (runs of the static deck through the ngspice shared library, one at a time).

## 4. Cell check

Every step is read at the last point of its block. A step is wrong when any cell's switches do not follow its data line (SWP above SWN for a high line) or any switch gate lies between 10 % and 90 % of AVDD. The wrong steps of a sweep, at most eight, are swept once more in a second analysis (the unread block with every line high, then those steps), and static_retries gives their number. A step that is wrong in both analyses, or more than eight wrong steps, stops the bench with an error line and exit code 1, and no transfer is written. A failed sweep leaves its wrong and mid-rail counts in failed_steps.dat for the run.

## 5. Trim search

The trim scales the full scale by (60 + code) / 75, and the search takes the code whose full scale (IOUTP + IOUTN) lies nearest 2.00 mA. Each reading is a block of the continued sweep with every line high and every slave set on, read at its last point. The first analysis reads code 15. The second reads the two codes on either side of the code that the linear trim predicts from that reading, and a further analysis extends the pair by one code until two neighbouring codes bracket 2.00 mA (at most six analyses). A reading with a wrong cell or a switch gate between 10 % and 90 % of AVDD is rejected, its analysis is run once more, and a second rejection stops the bench. The trim deck prints trim_readings and trim_retries beside the code and full scale, and benches/trimmed.py passes the code to the tone, step and crossing benches, each of which runs the trim deck in a process of its own before its transient, because the slave settings must not stay in a transient.

## 6. Results

Every figure below is from the schematic of the other blocks with the extracted current_array. Each row comes from `signoff sim -j 1 signoff/csdac.toml static --corner CORNER` with `--samples 0` for the nominal row and `--samples 2` or `--samples 3` for the sample rows, and the run time is the wall time of one run while other simulations shared the machine. A run counts a restart for each point that fell back to gmin or source stepping after the first point of an analysis. The results with the method of sections 2 to 5 are given below.

| Corner | Sample | Trim code | Full scale at code 15 (mA) | Full scale (mA) | INL (LSB) | DNL (LSB) | Run time (s) | Restarts | Retries |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_m40 | nominal | 23 | 1.8005 | 1.9900 | 0.0016 | 0.0014 | 159 | 0 | 0 |
| ss_1v62_m40 | 1 | 24 | 1.7751 | 2.0001 | 0.0767 | 0.1066 | 211 | 1 | 1 |
| ss_1v62_m40 | 2 | 22 | 1.8343 | 2.0039 | 0.1264 | 0.0742 | 171 | 0 | 0 |
| ff_1v98_85 | nominal | 5 | 2.2765 | 1.9854 | 0.0006 | 0.0006 | 152 | 0 | 0 |
| tt_1v80_27 | nominal | 15 | 2.0120 | 2.0120 | none | none | stopped after 360 | 2 or more | none |
| tt_1v80_27 | 1 | 15 | 1.9901 | 1.9901 | none | none | stopped | 3 or more | none |
| ff_1v98_85 | 2 | 4 | 2.3163 | 1.9887 | none | none | stopped | 6 or more | none |

The trim search took three readings in two analyses in each of these runs, with no restart and no rejected reading. The clock buffer's threshold was found at CLK = 0.7146 V (ss_1v62_m40, nominal), 0.7149 V (ss_1v62_m40, sample 2), 0.8344 V (tt_1v80_27, sample 1) and 0.9473 V (ff_1v98_85, nominal). The nominal and sample 2 state sweeps at ss_1v62_m40 and the nominal one at ff_1v98_85 then resolved every cell with no restart, where the nominal ss_1v62_m40 sweep had ended with 361 wrong cells before. Sample 1 at ss_1v62_m40 (threshold 0.7082 V) restarted once in its state sweep and left two cells of step 12 wrong, and the second analysis of that step resolved it. At tt_1v80_27, nominal (threshold 0.8374 V) and with seed 1 (threshold 0.8344 V), the state sweep still restarted at points inside the 20 mV span, where CK turns over, and a restart there cost up to 105 s because source stepping failed and ngspice fell back to a transient operating point. Both runs were stopped. The second ff_1v98_85 sample restarted in the same way and was stopped too. Sample 2 at tt_1v80_27 (trim code 13, 2.0476 mA at code 15, 1.9944 mA trimmed) ran before the clock span was centred, and its step 9 was wrong in both analyses, so the check stopped it.

The tt_1v80_27 samples, the remaining ff_1v98_85 samples and ss_1v62_m40 sample 3, the transfer bench and the 0.02 LSB row have no figure from this method yet, and the runs at ss_1v62_m40 sample 1 and at the restarting corners exceed the 3 minutes a run that the 33 runs of sign-off allow. Before these changes, a fixed clock ramp from 0.38 AVDD to 0.52 AVDD and a trim sweep of all 32 codes at CLK = AVDD resolved seeds 1 to 3 at ss_1v62_m40 and seeds 1 and 2 at ff_1v98_85 in 95 s to 409 s (signoff sim of the static bench, schematic with estimated wire loads).

In the clean-clone CI run of 3ece896 (`signoff run signoff/csdac.toml`, eight runs side by side, 5-minute time-out), the nominal runs resolved every cell at all three corners, tt_1v80_27 among them in 299 s (0.0006 LSB INL and DNL, 2.0120 mA at code 15), and 11 of the 30 sample runs resolved (8 of 10 at ss_1v62_m40, 2 at tt_1v80_27, 1 at ff_1v98_85). The other 19 were cut at the time-out. The README gives every figure of that run, and of the 30-seed run of `make mc`, which resolved 17 of its 90 sample runs (8 at tt_1v80_27, 9 at ss_1v62_m40, none at ff_1v98_85) with the worst INL 0.2167 LSB and the worst DNL 0.1372 LSB, both at ss_1v62_m40.
