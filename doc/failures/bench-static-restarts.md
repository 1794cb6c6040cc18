# Restarted points of the continued DC sweep

A point of the continued DC sweep that Newton does not converge restarts from junction defaults. Each restart costs 5 s to 40 s of gmin or source stepping, and where source stepping fails ngspice falls back to a transient operating point, which costs more. A restart while CLK = 0 is harmless, because every master follows its data line and the next clock ramp recaptures every slave. A restart while CK is high or turning over leaves the holding masters in arbitrary states.

## 1. First observations

With KLU the clock ramp restarted at tt_1v80_27 and ss_1v62_m40, so the benches use Sparse. With Sparse and seed 1 at tt_1v80_27 the trim sweep, which stepped the code at CLK = AVDD, restarted seven times in 130 points and the run was stopped after more than ten minutes. A 1 Tohm shunt on every node (rshunt), gmin = 1e-10 and itl2 = 2000 did not remove these restarts. The nominal ss_1v62_m40 state sweep restarted nine times and ended with 361 wrong cells and 199 mid-rail switch gates (signoff sim of the static bench).

## 2. Attempts

The attempts are listed below, all on the schematic with estimated wire loads (extracted current_array where the bench includes it).

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | Every change of the data lines and the trim code ramped over four points while CLK = 0, and followed by two points without a change. The trim search reads code 15, then the two codes around the code predicted from it, then one code more until two neighbours bracket 2.00 mA, each reading after its own clock ramp. Wrong steps swept once more in a second analysis. | signoff sim, static, tt_1v80_27 samples 1 and 2, ss_1v62_m40 nominal | The trim search took 3 readings in two analyses with no restart at either corner. The state sweeps still restarted (3 to 8 times). Nominal ss_1v62_m40 ended with 361 wrong cells again, and sample 2 at tt_1v80_27 had step 9 wrong in both sweeps. |
| 2 | Bench source that moves CLK until CK meets a ramped target (a servo on the clock buffer). | ngspice through its shared library, nominal ss_1v62_m40, first 111 points | Every point restarted, even while CLK was clamped at 0. Dropped. |
| 3 | The trim search's first analysis finds the CLK level at which CK crosses AVDD / 2, and every later analysis steps CLK through a span of 20 mV centred there, 0.83 mV a point. | signoff sim, static, ss_1v62_m40 nominal, tt_1v80_27 sample 1, ff_1v98_85 sample 2 | Nominal ss_1v62_m40 resolved every cell with no restart in 159 s. At tt_1v80_27 with seed 1 the state sweep restarted three times in its first blocks, and ff_1v98_85 sample 2 restarted more than ten times. Both runs were stopped. |
| 4 | As attempt 3, with the threshold found again in the second analysis and a span of 6 mV (0.25 mV a point) for the state sweep. | signoff sim, static, tt_1v80_27 sample 1 | The two analyses put the threshold at 0.8344 V and 0.8339 V, and the state sweep still restarted twice in its first blocks, with source stepping failing. Stopped and not kept. |

## 3. Cause found

The restarts of the state sweep were located by running the nominal ss_1v62_m40 sweep through the ngspice shared library, which reports each converged point and interleaves the solver's notes with them. Every restart fell at phase 20, the first point after CK had turned over (CK went from 0.08 V to 1.62 V between CLK = 0.710 V and 0.720 V). In every block without a restart, the point at which CK jumped left 18 of the 19 cells with switch gates at mid-rail, and the next block then restarted at the same phase. The trim steps and the data line changes caused none of them.

A latch that sees its clock jump from rail to rail in one point can settle on its balanced solution, which DC accepts as readily as either stable one, and from such a point Newton often fails at the next jump. With CLK stepped by 0.67 mV through the threshold (0.707 V to 0.723 V), CK moved by at most 0.18 V a point and the same sweep resolved blocks 0 to 5 with no restart and no mid-rail gate. Attempt 3 makes this span follow the clock buffer's threshold at every corner and sample.

## 4. Attempt 5: slaves set by the bench, no clock edge in DC

At tt_1v80_27 the restarts of attempts 3 and 4 lay inside the fine span, where CK turns over, and finer steps did not remove them. Where source stepping failed, ngspice fell back to a transient operating point, and one such restart cost 105 s. Attempt 5 takes the clock edge out of the DC sweep.

| Change | Cause it removes |
|---|---|
| CLK stays at 0. Each cell's slave latch (nodes s and sb of cell_flop) is set through 1 kohm to the level of its data line and to the inverse; these overpower the clock-gated keeper, so each point has one solution, and where the slave holds the level it is set to they carry no current. | A latch in DC has no history; the balanced solution at the CK edge. |
| Every set node rises first (four points) and falls afterwards (four points), so a slave that turns over passes through both nodes high, Q and QB both low and both switch gates high. | The switch driver's cross-coupled NAND pair holds its state where Q and QB are both high, a fold in the DC solution that Newton crosses only by a restart (2,700 iterations for one block that turned all nineteen cells over). |
| Block 0 of a state or code sweep turns every cell off instead of on. | Nineteen cells turning over in one block. |
| Every bench level is a fraction of V(AVDD) instead of a fixed voltage. | Source stepping, which scales the independent sources, drove junctions forward through the bench B-sources at a low supply. |
| The circuit is reset before every analysis. | Source stepping at the first point of the second analysis failed after the first analysis (tt_1v80_27, transient operating point), and converged in 433 iterations after a reset. |

Results (`signoff sim -j 1 signoff/csdac.toml static --corner CORNER --samples 0`, extracted array, several runs sharing the machine): ff_1v98_85 nominal resolved every cell in 87 s with no restart, ss_1v62_m40 nominal in 157 s with no restart, tt_1v80_27 nominal in 298 s. Ten samples at each corner follow in the static method note.

## 5. Restarts left by attempt 5

At tt_1v80_27 the state sweep still restarts at two points, located by running the deck through the ngspice shared library, which reports each converged point and interleaves the solver's notes with them: the first falling point past the trip of the QB inverter in blocks 19 and 20, where the slaves of the LSB cells 16 (two units) and 17 (four units) turn off. Between the last converged point and the failed one, QB, SWP and the driver's delayed SWP flip from rail to rail together (s from 1.02 V to 0.67 V). Cells 0 to 15 pass the same trip without a restart, and the ss_1v62_m40 and ff_1v98_85 nominal runs had none at all. Finer ramps (eight points a half, 0.225 V a point) and five points a half, which never put s at mid-rail, restarted at the same two points, and so did lines that change only in the rising half. A 1 Gohm shunt on every node (rshunt), gmin = 1e-9 and itl2 = 2000 each left the restart at the first of the two points. Each restart cost 25 s to 130 s of source stepping; with dynamic gmin stepping, which falls back to true gmin stepping there, it costs about 20 s, so the state and code sweeps now start their analysis that way, and the tt_1v80_27 nominal run takes 136 s instead of 315 s (runs through the shared library, with other simulations sharing the machine). The 256-code transfer sweep, whose LSB cells turn off at every second or fourth code, still meets about a hundred restarts and cannot finish. With mismatch the restarts are not confined to the LSB cells. In tt_1v80_27 sample 1 (the deck of the clean-clone CI run of b7a97e6, run alone through the shared library) the state sweep restarted after points 24, 34, 40, 44, 64, 74, 85, 94 and 114 in its first twelve blocks: all but one at the point where the falling levels reach mid-rail (phase 5), in blocks where a cell turns on (its sb falls) as well as off. Setting every level in one point instead of a ramp (rising levels at phase 0, falling at phase 4) still restarted after points 23, 33, 53, 73, 83 and 113, at the falling step. The cause is not found after five recorded attempts.

## 6. Cause of the cost, and fix

A restart costs what its source stepping costs, and source stepping scales every independent source by the same factor, the swept vsweep and the mode, slot and trim-code sources too. While a restarted point of block 19 stepped up, its index therefore passed through the decodes of blocks 0 to 18 (and the trim code through lower codes), so each step of the factor met other data lines and slave settings and converged slowly or failed. The first point of an analysis, at index 0, showed none of this (3 s to 5 s of source stepping in the trim search).

Each index source now feeds a B-source that reads it as a fraction of AVDD (V(sweep) = V(sweep_index) x vdd / V(AVDD)), so the decoded index holds its value at every step of the factor, and the state and code sweeps go straight to source stepping at a restart (`option gminsteps=0`). The restarts themselves remain, but each costs about 8 s instead of 20 s to 130 s.

| Run | Before | After |
|---|---|---|
| tt_1v80_27 nominal, static deck of the clean-clone CI run of b7a97e6, plain ngspice | 136 s with two restarts (shared library) | 91 s, no restart, INL and DNL 0.0006 LSB, cells within 1e-4 LSB of the earlier run |
| tt_1v80_27 sample 1, same deck | cut at 10 minutes in CI and in make mc | 207 s with 15 restarts, INL 0.0655 LSB, DNL 0.0884 LSB |
| ss_1v62_m40, nominal and 10 samples, `signoff sim -j 4` of the static bench | 9 of 11 finished in CI, samples 4 and 8 cut | 11 of 11 in 116 s to 400 s, worst INL 0.1787 LSB (sample 5, as in CI), samples 4 and 8 at 0.1111 and 0.1109 LSB |
| tt_1v80_27 and ff_1v98_85, 10 samples each and the ff_1v98_85 nominal run, `signoff sim -j 3` of the static bench | 20 of 21 finished in CI, tt_1v80_27 sample 1 cut | 21 of 21 in 62 s to 253 s, worst INL 0.1490 LSB and DNL 0.0898 LSB (tt_1v80_27) |

The 33 runs of the three corners took 88 core-minutes in all against about 160 in the clean-clone CI run of b7a97e6, with other simulations sharing the machine.

## 7. Still open: the first points of an analysis at ss_1v62_m40

At ss_1v62_m40 the second and the third point of every analysis restart as well, although no bench level changes between them, and each restart there costs 15 s to 20 s of stepping. Run through the ngspice shared library, the static deck of ss_1v62_m40 sample 8 of the clean-clone CI run of 455a8a4 spent 189 s of its run in the trim search, of which about 150 s went to nine steppings: points 0, 1 and 2 of each of its three analyses. The same happened with source stepping in place of dynamic gmin stepping (the trim rounds' setting above 1.7 V), and with gmin = 1e-10; with itl2 = 3000 the first point alone took more than 80 s. At tt_1v80_27 the same points continue without a restart (3 s to 5 s for a whole trim analysis). The cause is not found, so the static runs at ss_1v62_m40 take 170 s to 594 s in CI and the trim searches of the tone, step, crossing and model benches at that corner cost about a minute more than at the other corners.

## 8. First points of an analysis, and the cost of a run

The restarts at points 1 and 2 of an ss_1v62_m40 analysis were located by running the first trim analysis (code 15, one block) through the ngspice shared library with time stamps, extracted array, with four to six other simulations sharing the machine. The attempts are listed below; the iteration counts are ngspice's `rusage` totals of the ten-point analysis.

| Attempt | Points restarted | Newton iterations | Run time |
|---|---|---|---|
| As the clean-clone CI deck of 455a8a4 (Sparse, dynamic gmin stepping), nominal | 0, 1, 2 | 5,535 | 128 s |
| Same, sample 8 | 0, 1, 2 | 6,474 | 141 s |
| Sample 8, KLU and a 1 Tohm node shunt (rshunt) | 0, 1, 2 | 6,446 | 106 s |
| Sample 8, Sparse with rshunt | 0, 1 (stopped) | | |
| reltol = 1e-3 in place of 1e-4 | 0, 1, 2 | 5,573 | 114 s |
| d_pullup in place of the adc_bridge hold instance | 0, 1, 2 | 5,505 | 120 s |
| Second analysis without a reset | 0, 1, 2 of both | 11,047 | 209 s |
| maxord = 1 | 0, 1 | 3,551 | 82 s |

The hold bridge's output never changed (`eprint` showed one value from step 0), and each failed point ran its 400 iterations before the restart, so the restarts are Newton failures, not event changes. They fall on the points whose rotated state vector has not been written in the analysis (doc/failures/bench-dc-unwritten-state.md). The decks now set maxord = 1, and the trim search reads all 32 codes in one analysis (doc/static.md, section 5), in which point 1 continued at ss_1v62_m40 nominal and sample 8.

The first point of an analysis was timed alone at ss_1v62_m40 nominal. Source stepping needed 806 iterations, dynamic gmin stepping 1,336 (1,574 with the direct attempt before it, as in the CI deck), gminfactor = 100 1,725, and fixed gmin steps (gminsteps = 10) and fixed source steps (srcsteps = 20) failed. Direct Newton from junction defaults did not converge in 2,000 iterations at ss_1v62_m40 nor in 3,000 at tt_1v80_27. Every deck now goes straight to source stepping. Sample 8's trim search took 110 s with the three analyses of the earlier search and 50 s with all codes in one analysis (both KLU, same code 25 and 1.76552 mA at code 15).

The restarts with mismatch were counted over the state sweep alone (KLU, itl2 = 100, the trim code of the nominal run, shared library), with the level ramps below. A restart costs about 8 s there.

| Ramp of a changing level | tt nominal | tt sample 1 | tt sample 2 | tt sample 3 | ss sample 5 | ss sample 8 |
|---|---|---|---|---|---|---|
| a quarter of the swing a point, as before | 3 | 14 | 9 | | 2 (Sparse) | 3 or more (Sparse, stopped) |
| 0.15, 0.3, 0.65 and 1 of the swing | 1 | 11 | 5 | 2 | 2 (Sparse) | 0 (Sparse) |
| 0.125, 0.375, 0.625, 0.875 and 1 | 1 (Sparse) | 10 or more (Sparse, stopped) | | | 1 (Sparse) | 1 (Sparse) |

With the first two ramps the restarts fall where the level of a slave that turns off crosses the trip of its QB inverter, at phase 5 (landing on mid-rail) or phase 6 (stepping over it). In tt sample 1 they fall in most blocks, and point 30 (phase 0 of block 3, where the levels of cells 0 and 1 have just started to move) failed with every ramp but the first. The following did not remove them in points 20 to 59 of tt sample 1: the falls of set nodes and data lines in separate phases, the falls held one point before the crossing, sweep steps of 0.5 V and 0.25 V (20 and 40 points a block), itl2 = 1,500, reltol = 1e-3, gmin = 1e-10 and a 1 Gohm node shunt. The decks use the second ramp, which had the fewest restarts. The cause of these restarts is not found.

With KLU, the node shunt, itl2 = 100, maxord = 1, one trim analysis of four points a code, five points a state, and source stepping first at every corner, 32 of the 33 runs of `signoff sim -j 2` over the three corners (134d135) finished in 49 s to 98 s with the figures of the clean-clone CI run of 455a8a4, and ss_1v62_m40 sample 5 crashed after its first point fell back to a transient operating point (doc/failures/bench-klu-op-fallback.md). With dynamic gmin stepping first at 1.62 V (b4e1377) all 33 finished in 50 s to 124 s, 40.7 core-minutes in all against 117 in that CI run, with the same figures (doc/static.md, section 6). The restarts left with mismatch set the spread: tt_1v80_27 sample 1 restarted ten times and took 124 s, over the budget of 2 minutes a run, and 95 s in the earlier run.
