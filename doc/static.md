# Static transfer and full-scale trim

## 1. Method

The static transfer of the core is measured in DC on the extracted current_array and the schematic of the other blocks, with each cell flip-flop's slave set by the bench (section 2). Each code's differential current is the sum of the currents of the cells that the code turns on, so the static bench sweeps only the twenty cell states that fix every code: every cell off (state 0), then line k alone on (state k + 1, k = 0 to 18). measure/linearity.py builds the 256 codes from these states, as the logic's output register decodes them (L0 to L14 thermometer, L15 to L18 binary), and reports the endpoint INL and DNL of the differential current. The transfer bench sweeps the twenty states and then 32 codes in one run, on the same netlist and trim code: codes 0 and 255 and both sides of every MSB carry (16k - 1 and 16k for k = 1 to 15), where the sum of the cell states is most likely to part from the swept transfer. Its row cells_transfer_error holds the largest difference in output current between the two transfers there to 0.02 LSB. The codes 16k are swept upwards and the codes 16k - 1 downwards from 255, so that every block turns one cell over except the step from 240 to 255. `make transfer` sweeps all 256 codes in place of the 32 (benches/transfer_full.sp, outside CI).

The benches and their files are listed below.

| Bench | Deck | Sweeps | Figures |
|---|---|---|---|
| static | benches/static.sp | trim codes, 20 cell states | trim_code, fs_untrimmed_ma, fs_ma, inl_peak_lsb, dnl_peak_lsb |
| transfer | benches/transfer.sp | trim codes, 20 cell states, 32 carry codes | as static, and carry_codes, cells_current_error_lsb, inl_cells_peak_lsb, dnl_cells_peak_lsb |
| transfer_full (`make transfer`) | benches/transfer_full.sp | trim codes, 20 cell states, 256 codes | as static, and cells_current_error_lsb, cells_inl_error_lsb, inl_peak_lsb, dnl_peak_lsb of the swept codes |
| trim | benches/trim.sp | trim codes | trim_code, fs_untrimmed_ma, fs_ma |

## 2. Continued DC sweep

The PDK runs ngspice in its hsa mode, which solves every point of a DC sweep from junction defaults unless the circuit holds an event-driven instance. The static sweep include therefore holds an adc_bridge that reads AVDD, whose output never changes, and every point then starts from the last one. A point that fails to converge still restarts from junction defaults, which costs time but, with the slaves set as below, not the state.

One bench source, vsweep, is swept, and bench B-sources decode its value into blocks of 10 V, one phase a volt. Each block holds one step (cell state, code or trim code) and sets the nineteen data lines, the nineteen slave latches and the trim pins. CLK stays at 0, so every master follows its data line and every slave holds. In DC a holding latch has no history, and a clock edge swept through the clock buffer's threshold let points settle on the balanced solution or restart (the design-failure note on the static sweep's restarts, attempts 1 to 4). Each slave (nodes s and sb of cell_flop) is therefore set through 1 kohm to the level of its data line and to the inverse. The resistors overpower the clock-gated keeper, so every point has one solution, and where the slave holds the level it is set to they carry no current: the solution is the one that a clock edge would leave, and the cell check (section 4) reads every switch gate at a rail.

The switch driver is a cross-coupled pair of NAND gates fed by Q and QB, which holds its state where both are high. Every node that the bench sets therefore rises first and falls afterwards, so that a slave that turns over passes through both of its nodes high, Q and QB low and both switch gates high, a state with one solution. A level that changes takes 0.15, 0.3, 0.65 and then all of its swing, so that no point lands on the trip of the inverters it drives. The trim pins ramp by an eighth of the swing a phase. The phases of a block are given below.

| Phase | Data lines, slave settings and trim code | Computed by the state and code sweeps | Computed by the trim search |
|---|---|---|---|
| 0 to 3 | rising levels ramp to this block | 0, 2 | 0, 2.5 |
| 4 to 7 | falling levels ramp to this block; the trim pins ramp over 0 to 7 | 4, 6 | 5, 7.5 (read) |
| 8, 9 | this block | 8 (read) | |

The analyses step vsweep by 2 V (state and code sweeps) and 2.5 V (trim search) rather than 1 V. A point that merely repeats its neighbour costs Newton iterations all the same, mostly where the predictor extrapolates the last step of a ramp, so the coarser steps halve the cost of a sweep. The second sweep of wrong steps (section 4) keeps all ten points.

Every state or code sweep starts with a block that turns every cell off and is never read; it holds the operating point from which the first read block continues. Every bench level is a fraction of V(AVDD), so that source stepping scales it with the supply, and every index that the B-sources decode is read as a fraction of AVDD, so that source stepping leaves it unchanged.

## 3. Solver and limits

The static, transfer and trim decks use KLU with a 1 Tohm shunt on every node (`.options klu rshunt=1e12`), itl2 = 100, maxord = 1, noopiter and gminsteps = 0. The options stand in the netlist, so they survive the reset before every analysis after the first. That reset stays, because source stepping at the first point of a second analysis failed where the same analysis converged in 433 iterations after a reset (tt_1v80_27).

An iteration of the DC sweep costs mostly device loads. KLU factors it in about a third of the time that Sparse needs, so an iteration costs about 25 % less, and with the shunt it meets the same restarts as Sparse (design-failure note on the static sweep's restarts, section 8). The first point of every analysis restarts from junction defaults. Above 1.7 V the decks go straight to source stepping, about 4 s against 8 s for dynamic gmin stepping at tt_1v80_27. At 1.62 V they give gminsteps = 1 after every reset, so that dynamic gmin stepping goes first and source stepping follows only where it fails: with source stepping first, the trim analysis of ss_1v62_m40 sample 5 failed its first point and ngspice crashed in the transient operating point that it then falls back to (doc/failures/bench-klu-op-fallback.md), where dynamic gmin stepping took 7 s. A point that fails Newton never converged with more iterations (none in 1,500 at tt_1v80_27 sample 1), and a point that converges takes at most about 55, so itl2 = 100 bounds what a failed point costs before its restart.

ngspice keeps maxord + 2 state vectors and rotates them at every point of a DC sweep. At ss_1v62_m40 Newton failed at every point of the first block whose state vector had not yet been written in the analysis, which was points 1 and 2 with the default maxord of 2 and point 1 alone with maxord = 1 (design-failure note, section 8). maxord has no other effect on a DC analysis.

With mismatch some points still fail Newton and restart from junction defaults, mostly where the level of a slave that turns off falls past the trip of its QB inverter (design-failure note, sections 5, 6 and 8). Source stepping scales every independent source, so the index sources that the bench B-sources decode (vsweep, vmode, the slots and the trim code) are each read as a fraction of AVDD, and a restarted point holds its block while the factor steps up. A restart costs 5 s to 8 s with KLU on a shared machine.

## 4. Cell check

Every step is read at the last point of its block. A step is wrong when any cell's switches do not follow its data line (SWP above SWN for a high line) or any switch gate lies between 10 % and 90 % of AVDD. The wrong steps of a sweep, at most eight, are swept once more in a second analysis (the unread block with every line high, then those steps), and static_retries gives their number. A step that is wrong in both analyses, or more than eight wrong steps, stops the bench with an error line and exit code 1, and no transfer is written. A failed sweep leaves its wrong and mid-rail counts in failed_steps.dat for the run. No run of the 33 static runs or of the transfer bench needed the second sweep, so it was exercised once on a scratch copy of the transfer deck of daa4e32 at tt_1v80_27 (plain ngspice with sign-off's start-up file), with state 3 and carry codes 80 and 191 marked wrong after the whole sweep: the second sweep read them again into their places in cells.dat and codes.dat, within 4.3 nA of the first readings, and every other step was unchanged.

## 5. Trim search

The trim scales the full scale by (60 + code) / 75, and the search takes the code whose full scale (IOUTP + IOUTN) lies nearest 2.00 mA. Each reading is a block of the continued sweep with every line high and every slave set on, read at its last computed point. One analysis reads all 32 codes in Gray order (codes 0, 1, 3, 2, 6 and on), so that each block flips one trim pin, and the code nearest 2.00 mA is taken from the 32 readings. The first point of an analysis costs as much as a hundred or more continued points, so one analysis of every code is cheaper than the earlier search, which read code 15, then the two codes around the prediction from it, and then one code more until two neighbours bracketed 2.00 mA, each in an analysis of its own. Both pick the same code, because the full scale rises with the code.

A reading with a wrong cell or a switch gate between 10 % and 90 % of AVDD is rejected. The rejected codes, at most eight, are read once more in a second analysis, and a second rejection, or more than eight, stops the bench. The trim deck prints trim_readings (the readings used, 32 when none is rejected) and trim_retries (the codes read again) beside the code and full scale. benches/trimmed.py passes the code to the tone, step and crossing benches, each of which runs the trim deck in a process of its own before its transient, because the slave settings must not stay in a transient.

The trim bench (benches/trim.sp), which the tone, step, crossing and model benches run first at every corner, took the times below, from the first to the last file of each run folder (`signoff sim -j 2 signoff/csdac.toml trim` over the three corners, extracted array, on f205d89 with load average 4 to 8 and on b4e1377 with load average 2 to 3). Both found codes 15, 23 and 5 with 2.0120, 1.9900 and 1.9854 mA.

| Corner | Before (f205d89) | Stepping notes | After (b4e1377) | Stepping notes |
|---|---|---|---|---|
| tt_1v80_27 | 24 s | 2 | 23 s | 1 |
| ss_1v62_m40 | 101 s | 4 | 27 s | 1 |
| ff_1v98_85 | 31 s | 2 | 24 s | 1 |

## 6. Results

The figures below come from the benches of b4e1377 (KLU, one trim analysis, five points a state), schematic of the other blocks with the extracted current_array, in one `signoff sim -j 2 signoff/csdac.toml static --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85 --samples 10` on a shared 8-core machine (20.8 minutes, load average 2.4 to 3.2 while it ran). The run time is from the first to the last file of each run folder, and the stepping notes count the completed gmin and source steppings of each log, two of which are the first points of the trim analysis and of the state sweep.

| Corner | Runs finished | Trim codes | Full scale after trim (mA) | Worst INL (LSB) | Worst DNL (LSB) | Run time (s) | Stepping notes |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 11 of 11 | 13 to 17 | 1.9843 to 2.0120 | 0.1490 | 0.0898 | 63 to 124 | 3 to 12 |
| ss_1v62_m40 | 11 of 11 | 22 to 26 | 1.9878 to 2.0093 | 0.1787 | 0.1084 | 50 to 114 | 2 to 8 |
| ff_1v98_85 | 11 of 11 | 4 to 7 | 1.9854 to 2.0100 | 0.1334 | 0.0785 | 52 to 87 | 2 to 6 |

Every run gave the INL and DNL of the clean-clone CI run of 455a8a4 to the fourth decimal, and the nominal runs the same codes (15, 23 and 5) and full scales (2.0120, 1.9900 and 1.9854 mA). The earlier search, replayed on the 32 readings of each run, picks the same code in all 33 runs. The 33 runs took 40.7 core-minutes in all against 117 in that CI run. Five runs took more than 100 s, all with five to ten restarts: tt_1v80_27 samples 1, 2, 3 and 6 (124, 103, 105 and 107 s) and ss_1v62_m40 sample 1 (114 s). An earlier run of 134d135, which still went straight to source stepping at 1.62 V, took 49 s to 98 s for the 32 runs that finished (tt_1v80_27 sample 1 in 95 s), with the same figures, on the same machine while other simulations shared it. Its ss_1v62_m40 sample 5 crashed (doc/failures/bench-klu-op-fallback.md).

The transfer bench of daa4e32 (the benches of b4e1377 with the carry sweep, `signoff sim signoff/csdac.toml transfer --corner tt_1v80_27`, about three other simulations beside it) took 130 s and read no wrong step. The 32 swept codes and the transfer built from the twenty states differ by 0.0000 LSB (limit 0.02 LSB), and the twenty states give 0.0006 LSB INL and DNL. `make transfer` on the same commit swept all 256 codes in 668 s with one or two other simulations beside it: the swept transfer and the one built from the states differ by 0.0000 LSB, and both give 0.0006 LSB INL and DNL, as the run of 455a8a4 did in 1,374 s with the earlier method.

The results of the clean-clone CI run of 455a8a4, with the method before these changes (Sparse, a search of up to six trim analyses, ten points a state), are given below.

Every figure below is from the schematic of the other blocks with the extracted current_array, in the clean-clone CI run of 455a8a4 (`signoff run signoff/csdac.toml`, eight runs side by side, 15-minute time-out). The run time is from the first to the last file of each run folder. The last column counts the completed gmin and source stepping notes of each log, which include those of the first points of the trim analyses and of the state sweep besides the restarts.

| Corner | Runs finished | Trim codes | Full scale after trim (mA) | Worst INL (LSB) | Worst DNL (LSB) | Run time (s) | Stepping notes |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 11 of 11 | 13 to 17 | 1.9843 to 2.0120 | 0.1490 | 0.0898 | 91 to 304 | 3 to 18 |
| ss_1v62_m40 | 11 of 11 | 22 to 26 | 1.9878 to 2.0093 | 0.1787 | 0.1084 | 170 to 594 | 6 to 21 |
| ff_1v98_85 | 11 of 11 | 4 to 7 | 1.9854 to 2.0100 | 0.1334 | 0.0785 | 65 to 157 | 2 to 7 |

The nominal runs read 0.0006, 0.0016 and 0.0006 LSB INL at tt_1v80_27, ss_1v62_m40 and ff_1v98_85, and full scales of 2.0120, 1.9900 and 1.9854 mA at codes 15, 23 and 5. Every run that finished in the clean-clone CI run of b7a97e6 gave the same figures here, and the three that were cut there at a 10-minute time-out (tt_1v80_27 sample 1, ss_1v62_m40 samples 4 and 8) read 0.0655, 0.1111 and 0.1109 LSB INL. The README gives every run's figures. The transfer bench, which then swept all 256 codes, was cut at its 10-minute time-out in the same run, and `make transfer` on 455a8a4 ran it whole in 1,374 s.

The clocked method of attempts 3 and 4 (design-failure note) resolved 14 of 33 runs in the clean-clone CI run of 3ece896 at a 5-minute time-out, with the same nominal figures and a worst INL of 0.1364 LSB and DNL of 0.1084 LSB over the runs that resolved.
