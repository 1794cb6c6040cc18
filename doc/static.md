# Static transfer and full-scale trim

## 1. Method

The static transfer of the core is measured in DC, through the cell flip-flops, on the schematic with estimated wire loads. Each code's differential current is the sum of the currents of the cells that the code turns on, so the static bench sweeps only the twenty cell states that fix every code: every cell off (state 0), then line k alone on (state k + 1, k = 0 to 18). measure/linearity.py builds the 256 codes from these states, as the logic's output register decodes them (L0 to L14 thermometer, L15 to L18 binary), and reports the endpoint INL and DNL of the differential current. The transfer bench sweeps the twenty states and then all 256 codes in one run, on the same netlist and trim code, and its row cells_transfer_error holds the largest difference in output current between the two transfers to 0.02 LSB.

The benches and their files are listed below.

| Bench | Deck | Sweeps | Figures |
|---|---|---|---|
| static | benches/static.sp | trim codes, 20 cell states | trim_code, fs_untrimmed_ma, fs_ma, inl_peak_lsb, dnl_peak_lsb |
| transfer | benches/transfer.sp | trim codes, 20 cell states, 256 codes | as static, and cells_current_error_lsb, cells_inl_error_lsb, inl_cells_peak_lsb, dnl_cells_peak_lsb |
| trim | benches/trim.sp | trim codes | trim_code, fs_untrimmed_ma, fs_ma |

## 2. Continued DC sweep

The PDK runs ngspice in its hsa mode, which solves every point of a DC sweep from junction defaults unless the circuit holds an event-driven instance. The trim search include therefore holds an adc_bridge that reads AVDD, whose output never changes, and every point then starts from the last one. A point that fails to converge still restarts from junction defaults, and every latch that holds at that point may then take a wrong or balanced state, so every run checks every cell (section 4).

One bench source, vsweep, is swept in steps of 1 V, and bench B-sources decode its value into the step (cell state, code or trim code), the nineteen data lines, CLK and the trim pins. Each step takes 34 points. The data lines change only while CLK is at 0, and CLK rises in 24 fine steps through the clock buffer's threshold. The DC predictor extrapolates every node from the last two points, so each change is followed by two points without one. The phases of a step are given below (F = 24).

| Phase | CLK | Data lines |
|---|---|---|
| 0, 1 | 0 | previous step |
| 2, 3, 4 | 0 | this step |
| 5 | 0.19 AVDD | this step |
| 6 to 6 + F | 0.38 AVDD to 0.52 AVDD | this step |
| 7 + F | 0.76 AVDD | this step |
| 8 + F, 9 + F | AVDD, read at 9 + F | this step |

The fine steps are 10.5 mV at 1.80 V. The buffer's threshold lies at about 0.44 AVDD (0.71 V at ss_1v62_m40, 0.84 V at tt_1v80_27), where CK swings from rail to rail within about 20 mV of CLK. Every sweep starts with a step that sets every line high and is never read, so that every flip-flop turns over before the first step that is read.

## 3. Solver and limits

The static, transfer and trim decks use the Sparse solver with itl2 = 400. With KLU, points of the clock ramp failed to converge at tt_1v80_27 and ss_1v62_m40 and restarted from junction defaults (at ss_1v62_m40 with seed 1, 43,158 iterations and 305 s with KLU against 14,190 iterations and 157 s with Sparse, plain ngspice runs of the static deck with the always-on slave keeper). The first point of each analysis costs most of a run. Above 1.7 V it goes straight to source stepping (options noopiter and gminsteps = 0), because Sparse's gmin stepping fails there before source stepping succeeds, and at 1.62 V dynamic gmin stepping is the faster. At tt_1v80_27 Sparse still restarts some points, mostly where the trim code steps, and this is open.

## 4. Cell check

Every step is read at its last point. A step in which any cell's switches do not follow its data line (SWP above SWN for a high line), or in which any switch gate lies between 10 % and 90 % of AVDD, stops the bench with an error line and exit code 1, writes no transfer, and leaves the sweep's wrong and mid-rail counts in failed_steps.dat for the run.

## 5. Trim search

The trim scales the full scale by (60 + code) / 75, and the search takes the code whose full scale (IOUTP + IOUTN) lies nearest 2.00 mA. In the static, transfer and trim decks one sweep reads all 32 codes: CLK rises once through the same ramp with every line high, and the code then steps from 0 to 31 at CLK = AVDD, three points a code, read at the third. A reading with any switch gate between 10 % and 90 % of AVDD is rejected, and any rejected reading stops the bench. The crossing deck drives CLK from its own source and takes one sweep of that source from 0 to AVDD (AVDD / 240 a step) for each reading: the code is predicted from the reading at code 15 and its neighbours are read until two neighbouring codes bracket 2.00 mA, unless the predicted code already lies within half a code step. A rejected reading there is taken again with half the step, and a second rejection stops the bench. The trim deck prints trim_readings and trim_retries beside the code and full scale, and benches/trimmed.py passes the code to the tone and step benches.

## 6. Results

Every figure below is from the schematic with estimated wire loads. The sample rows come from `signoff sim -j 1 signoff/csdac.toml static --corner CORNER --samples 3`, and the run time is the wall time of one run while other simulations shared the machine. A run counts a restart for each point that fell back to source or gmin stepping after the first point of an analysis.

| Corner | Sample | Trim code | Full scale at code 15 (mA) | Full scale (mA) | INL (LSB) | DNL (LSB) | Run time (s) | Restarts |
|---|---|---|---|---|---|---|---|---|
| ss_1v62_m40 | 1 | 24 | 1.7717 | 1.9961 | 0.1415 | 0.0636 | 114 | 0 |
| ss_1v62_m40 | 2 | 22 | 1.8309 | 2.0001 | 0.0930 | 0.0656 | 149 | 1 |
| ss_1v62_m40 | 3 | 25 | 1.7627 | 1.9979 | 0.1635 | 0.0577 | 121 | 3 |
| ff_1v98_85 | 1 | 6 | 2.2542 | 1.9902 | 0.1076 | 0.0461 | 95 | 0 |
| ff_1v98_85 | 2 | 4 | 2.3127 | 1.9858 | 0.0689 | 0.0490 | 409 | 4 |

Every cell of every step was resolved in these runs. The nominal runs that the same commands make for the full-scale row gave code 6 and 2.0124 mA at ff_1v98_85 with every cell resolved (95 s), but at ss_1v62_m40 the state sweep restarted nine times and ended with 361 wrong cells and 199 mid-rail switch gates, so the check stopped that run and the full-scale row has no figure there. The third ff_1v98_85 sample (code 7, 2.0084 mA) restarted six times in its state sweep and was stopped after 7.5 minutes. Without mismatch, plain ngspice runs of the static deck with the sign-off header gave the figures below.

| Corner | Trim code | Full scale (mA) | INL (LSB) | DNL (LSB) | Run time (s) |
|---|---|---|---|---|---|
| tt_1v80_27 | 15 | 2.0093 | 0.0006 | 0.0006 | 121 |
| ff_1v98_85 | 6 | 2.0124 | 0.0006 | 0.0007 | 177 |

At tt_1v80_27 with seed 1 the run restarted so often that it was stopped after more than ten minutes, so the tt_1v80_27 samples, the transfer bench and the 0.02 LSB row have no figure yet. The method resolves every cell only where no point restarts after the clock has captured a step, and the run time of 3 minutes a run is met only where few points restart.
