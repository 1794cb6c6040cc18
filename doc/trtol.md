# Transient settings of the tone and step benches

The tone and step benches simulate the whole macro (about 8,200 circuit equations and 1,100 MOSFETs, with the logic in d_cosim) and set the CPU time of sign-off. This note records what sets their step count and cost, the settings chosen and the runs that show that the figures did not move. Every figure here is from the schematic array with estimated wire loads, at tt_1v80_27 and trim code 15.

## 1. Cost of a time point

A 20 ns window of the tone deck (40 to 60 ns, KLU, reltol 1e-4, xtrtol 7, scratch run of the deck with ngspice and the signoff header) took 3,404 accepted and 978 rejected points and 15,705 Newton iterations, 3.6 a point. Device evaluation took 77 % of the time, factorisation 9 % and the solve 2 %, so the cost follows the iteration count.

The points crowd round the events of each clock period. Of about 150 points a period, 60 fall in the 0.5 ns after the rising CLK edge (clock buffer, flip-flops, drivers, switches and the output settling), 43 round the falling edge, where the data inputs change too, and 15 where the logic's output bridges switch. Between events the step grows to the 78 ps maximum. The truncation-error tolerance scales with reltol, and each breakpoint of a bench source restarts the step at a tenth of the distance to the next one.

## 2. Settings tried

The same 20 ns window was run with each setting below. Bypass skips the evaluation of a device whose terminal voltages moved less than the tolerance.

| Setting | Accepted | Rejected | Iterations |
|---|---|---|---|
| reltol 1e-4, xtrtol 7 (before) | 3,404 | 978 | 15,705 |
| bypass | 3,380 | 982 | 15,627 |
| bypass, xtrtol 20 | 2,452 | 623 | 11,583 |
| bypass, method gear | 4,482 | 1,412 | 20,089 |
| bypass, reltol 3e-4 | 2,388 | 576 | 11,094 |
| bypass, reltol 1e-3 | 1,593 | 222 | 7,275 |

The decks now set reltol = 1e-3 and keep xtrtol = 7 and trapezoidal integration, and the tone deck holds its step to 39 ps, half the 78 ps grid that the spectrum reads. The project's reltol of 1e-4 stays for every other bench. Bypass is not used, because every tone run with it lost 0.18 dB of SINAD (0.03 bit of ENOB) against the same run without it, an error that the spectrum would count as noise and distortion. Gear integration took more points than the trapezoidal rule. Raising xtrtol to 70 at reltol 1e-4 gave the same points as reltol 1e-3 (1,592 accepted, 7,546 iterations) and the same loss at ss_1v62_m40 (section 3), so the loss comes from the step size and not from the Newton tolerance. It comes from linearize, which joins the simulated points with straight lines: steps of up to 78 ps across the output's settling (115 ps time constant) read as noise. The 39 ps limit removes it for about 25 % more iterations.

Two changes shorten the runs without touching the tolerances. The tone keeps 8 cycles of reset and pipeline fill instead of 16 before its 128-cycle record. The reset synchronizer admits the first code at edge 4, so the record starts two cycles after the first code of the tone reaches the cells. The step deck runs 14 cycles instead of 24 (code 0 from reset, then 4 cycles of code 255 and 4 of code 0), takes its settling instant as the last crossing of the half-LSB band, interpolated between points, and limits the step to 20 ps instead of 10 ps. With a 50 ps limit the settling moved by 13 ps against the 20 ps run, so 20 ps is kept. Each deck saves only the supply current and the node voltages that it measures.

## 3. Comparison

The tone runs below differ only in the settings named. The first and last are `signoff sim signoff/csdac.toml tone --corner tt_1v80_27`, before and after the change (their wall time holds the trim search), and the others are scratch runs of the tone deck with ngspice from the same header and netlist, on a machine shared with other simulations.

| Run | SFDR (dBc) | SINAD (dB) | ENOB (bit) | Power (mW) | Iterations | Wall time |
|---|---|---|---|---|---|---|
| signoff sim, before (16 cycles, reltol 1e-4) | 58.26 | 49.95 | 8.005 | 4.880 | - | 15 min 29 s |
| scratch, 8 cycles, reltol 1e-4 | 58.27 | 49.96 | 8.007 | 4.880 | 93,056 | 14 min 17 s |
| scratch, 8 cycles, reltol 1e-3 | 58.42 | 49.95 | 8.005 | 4.891 | 42,079 | 6 min 29 s |
| scratch, 8 cycles, reltol 1e-3, bypass | 58.51 | 49.76 | 7.974 | 4.886 | 42,141 | 3 min 46 s |
| scratch, 8 cycles, reltol 3e-4, xtrtol 20, bypass | 58.96 | 49.77 | 7.974 | 4.884 | 47,008 | 5 min 51 s |
| scratch, 8 cycles, reltol 1e-3, step 39 ps | 58.26 | 49.92 | 8.000 | 4.884 | 51,977 | 5 min 43 s |
| signoff sim, after (8 cycles, reltol 1e-3, step 39 ps) | 58.26 | 49.92 | 8.000 | 4.884 | 51,977 | 7 min 1 s |

The same comparison was repeated at ss_1v62_m40 (trim code 24), where the unlimited step at reltol 1e-3 lost 0.8 dB of SINAD. The wall times are those of the transient alone.

| Run at ss_1v62_m40 | SFDR (dBc) | SINAD (dB) | ENOB (bit) | Power (mW) | Iterations | Wall time |
|---|---|---|---|---|---|---|
| scratch, reltol 1e-4 | 58.16 | 49.91 | 7.998 | 4.250 | 96,513 | 13 min 39 s |
| `signoff sim`, reltol 1e-3, no step limit (transient alone) | 57.93 | 49.09 | 7.862 | 4.251 | 42,378 | 4 min 40 s |
| scratch, reltol 1e-4, xtrtol 70 | 57.54 | 48.71 | 7.799 | 4.251 | 43,739 | 5 min 11 s |
| scratch, reltol 1e-3, step 39 ps (as committed) | 57.88 | 49.85 | 7.989 | 4.250 | 51,895 | 6 min 4 s |

The step runs below are at the greatest logic delay. The first is a scratch run of the step deck before the change, the last `signoff sim signoff/csdac.toml step --corner tt_1v80_27` after it, whose wall time holds the trim search and both logic delays.

| Run | Up (ns) | Down (ns) | Early move (LSB) | Iterations | Wall time |
|---|---|---|---|---|---|
| scratch, before (24 cycles, 10 ps, reltol 1e-4) | 1.013 | 1.010 | 0.023 | - | 4 min 6 s |
| scratch, 14 cycles, 20 ps, reltol 1e-4 | 1.016 | 1.015 | 0.023 | 10,030 | 1 min 8 s |
| scratch, 14 cycles, 50 ps, reltol 1e-3 | 1.003 | 1.003 | 0.015 | 4,305 | 44 s |
| signoff sim, after (14 cycles, 20 ps, reltol 1e-3) | 1.016 | 1.017 | 0.018 | 6,913 | 3 min 11 s |

The SFDR moved by 0.00 dB at tt_1v80_27 and by 0.28 dB at ss_1v62_m40, and the settling by 7 ps at most, inside the 1 dB and 20 ps allowed. The earlier comparison of xtrtol = 7 against trtol = 1 (58.12 against 58.09 dBc on the first-cut netlist) still holds for the choice of xtrtol.

## 4. Run times

The benches as committed were run at two of the locked corners, on a machine shared with other simulations. The trim search runs first in every tone and step run, and its time is shown apart.

| Run | Trim search | Transients | Whole run | Figures |
|---|---|---|---|---|
| `signoff sim signoff/csdac.toml tone --corner tt_1v80_27` | 1.0 min | 6.0 min | 7.0 min | SFDR 58.26 dBc, ENOB 8.000 bit, 4.884 mW |
| tone at ss_1v62_m40 (trim from `signoff sim`, transient from the scratch run in section 3) | 3.0 min | 6.1 min | 9.1 min | SFDR 57.88 dBc, ENOB 7.989 bit, 4.250 mW |
| `signoff sim signoff/csdac.toml step --corner tt_1v80_27` | 1.0 min | 2 x 1.1 min | 3.2 min | settling 1.017 ns |
| `signoff sim signoff/csdac.toml step --corner ss_1v62_m40` | 3.0 min | 2 x 1.3 min | 5.6 min | settling 1.202 ns |

At ss_1v62_m40 the trim search takes longer than the transient of either step run, because most of its DC points fall back to gmin stepping.

The runs above used KLU on the schematic array. On the extracted array KLU alone stops or stalls in the transient (doc/failures/bench-klu-extracted-start.md), so the tone, step and crossing decks use KLU with a node shunt (section 5, and the design-failure note on the crossing solver). With the same settings the extracted tone took about 13.5 minutes a run in the clean-clone CI run of 3ece896, against its budget of 10 minutes.

## 4. The tone on the extracted array

On the extracted current_array the tone takes the same 52,100 Newton iterations as on the schematic, but each costs about 14 ms with the Sparse solver, so its transient takes about 12 minutes of one core (725 s in the clean-clone CI run of 3ece896) against the plan's 10 minutes a run, and a clean-clone CI run on a slower machine passed the bench's 20-minute time-out. The runs below are scratch runs of the tone deck of that CI run (tt_1v80_27, trim code 15, ngspice with the hsa mode that signoff sets), four of them side by side with other simulations, so their wall times compare with each other only.

| Run | Iterations | Transient (s) | Power (mW) | SFDR (dBc) | SINAD (dB) | Kept |
|---|---|---|---|---|---|---|
| as committed (step 39 ps, Sparse) | 52,106 | 1,401 | 4.999 | 57.98 | 49.67 | yes |
| no 39 ps limit (78 ps grid step) | 44,438 | 1,068 | 5.002 | 58.74 | 49.14 | no |
| bypass, step 39 ps | 52,317 | 1,100 | 11.22 | - | - | no |
| bypass, no 39 ps limit | 44,485 | 980 | 11.18 | - | - | no |

Without the 39 ps limit the run saves 15 % of its iterations but moves SFDR by 0.76 dB and SINAD by 0.53 dB. The raw points of that run, resampled with a natural cubic spline or a cubic Hermite curve instead of straight lines, gave the same 49.18 dB, so the error lies in the integration step, not in linearize. Bypass reads a supply current more than twice the true one, so it is not used. With KLU a 12 ns window of the same deck took 18,442 iterations against 1,688 with Sparse and read no supply current; a scratch run of the crossing deck of the same CI run with KLU took 283 s against 339 s with Sparse, with the same figures, but the Sparse setting of the transient decks is kept because of the tone. A profile of the Sparse run (perf, stripped binary, so by address only) puts about 38 % of the time in one cluster of addresses and 44 % in another, which would fit the sparse solver and the device evaluation but is not confirmed. The tone therefore stays at about 12 minutes, its time-out is 40 minutes, and the plan's 10-minute budget is missed. Section 5 moves the tone and step decks from Sparse to KLU with a node shunt.

## 5. Solver on the extracted array

The tone and step decks run KLU with a 1e15 ohm shunt from every node to ground (`.options klu rshunt=1e15`) in place of Sparse. The shunt draws 1.8 fA at 1.8 V, far below any current that a figure reads.

### 5.1 Cost of an iteration

The four runs below are scratch runs of the step deck `step_delay_min` of f205d89 at tt_1v80_27 and trim code 15, with the netlist and header of `signoff sim signoff/csdac.toml step --corner tt_1v80_27` and sign-off's start-up file. The schematic array is spice/current_array.spice in place of the extraction. Each pair ran side by side (A with B, C with D), with a load average of 5 to 8 on 8 cores. The times an iteration are those of the transient (`rusage all`).

| Run | Array | Solver | Operating point | Iterations | Load (ms) | Factor (ms) | Solve (ms) | Iteration (ms) | Settling up / down (ns) |
|---|---|---|---|---|---|---|---|---|---|
| A | extracted | Sparse | true gmin, 691 iterations, 140 s | 6,972 | 15.7 | 7.2 | 4.0 | 29.0 | 1.15031 / 1.14945 |
| B | extracted | KLU, rshunt 1e12 | dynamic gmin, 313 iterations, 14 s | 6,971 | 13.1 | 1.8 | 0.5 | 17.7 | 1.15028 / 1.14947 |
| C | schematic | Sparse | true gmin, 692 iterations, 120 s | 6,967 | 13.3 | 5.6 | 3.1 | 23.8 | 1.02206 / 1.02319 |
| D | schematic | KLU | direct, 29 iterations, 1 s | 6,967 | 10.8 | 1.3 | 0.4 | 14.3 | 1.02206 / 1.02319 |

Sparse spends 11 ms to 12 ms an iteration in factor and solve against about 2 ms for KLU, and its operating point takes 120 s to 140 s. The rest of an iteration is the matrix load, the evaluation of about 1,640 MOSFETs, which is three quarters of a KLU iteration. The extracted capacitors do not add to it. Run one at a time to 21 ns with KLU, the load took 11.3 ms an iteration with all 2,100 capacitors (rshunt 1e12), 11.4 ms with none and 11.1 ms on the schematic array. Of the MOSFETs, 138 are array dummies with every terminal on AVSS, which carry no current but are evaluated at every iteration (8 % of the MOSFETs).

### 5.2 Operating point

The operating point of the transient was run alone (the step deck cut at 40 ps) with the variants below, on the extracted array at tt_1v80_27.

| Solver and options | Flip-flop .ic | Method | Iterations | Time (s) |
|---|---|---|---|---|
| Sparse | yes | true gmin stepping | 691 | 140 |
| Sparse | no | true gmin stepping fails, then source stepping | 5,416 | 153 |
| KLU | yes | direct | 29 | 1.6 |
| KLU, rshunt 1e12 | yes | dynamic gmin stepping | 313 | 13.4 |
| KLU, rshunt 1e12, itl1 500 | yes | dynamic gmin stepping after 500 iterations | 713 | 33.1 |
| KLU, rshunt 1e12 | no | dynamic gmin stepping | 323 | 5.0 |
| KLU, rshunt 1e15 | yes | dynamic gmin stepping | 314 | 15.8 |

At tt_1v80_27 Sparse needs true gmin stepping on the schematic array too (run C), so neither the extracted capacitors nor the initial conditions of benches/cells_off.inc send it there, and without the initial conditions it fails even that. KLU finds the same operating point directly, and with any shunt by dynamic gmin stepping, so no true gmin stepping is left in either deck. At ss_1v62_m40 the Sparse tone deck needed only dynamic gmin stepping (section 5.4). On the schematic array `signoff sim signoff/csdac.toml step --corner tt_1v80_27 --schematic` found the operating point directly with the 1e12 ohm shunt (902314e) and by dynamic gmin stepping with 1e15 ohm (1e416cb), and both settled in 1.023 ns, the figure of the schematic column of the README. The initial conditions cost about 8 s of the KLU operating point and are kept, because they hold the slaves off until time zero.

### 5.3 KLU without the shunt

With KLU alone the extracted decks stall in the transient. The step deck was run to 21 ns with the netlists below, one run at a time.

| Netlist | Options | Operating point | End (ns) | Time points | Iterations | Transient (s) |
|---|---|---|---|---|---|---|
| extracted, 2,100 capacitors | KLU | direct | 19.5 | 1,131 | 13,302 | 191.5 |
| extracted, 2,100 capacitors | KLU | direct | 22, stopped at 410 s | - | - | - |
| extracted, 2,100 capacitors | KLU, rshunt 1e12 | dynamic gmin | 21 | 1,214 | 4,235 | 64.5 |
| extracted, 2,100 capacitors | KLU, rshunt 1e15 | dynamic gmin | 21 | 1,214 | 4,235 | 65.0 |
| extracted, no capacitors | KLU | direct | 21 | 1,214 | 4,231 | 64.3 |
| extracted, only the 316 capacitors to AVSS | KLU | direct | 21 | 1,214 | 4,238 | 59.6 |
| schematic | KLU | direct | 21 | 1,214 | 4,231 | 62.9 |

Without the shunt the time points are as many as with it, but each takes about 12 Newton iterations instead of 3.5, and a run to 22 ns, through the first full-scale step, was stopped unfinished at 410 s. The stall comes with the 1,784 coupling capacitors between signal nets, and a shunt too small to move any node (1e15 ohm) removes it, so it lies in the factorisation and not in the circuit (doc/failures/bench-klu-extracted-start.md). The decks use 1e15 ohm, because the tone at ss_1v62_m40 lost 0.059 bit of ENOB with 1e12 ohm (section 5.4).

### 5.4 Figures and run times

The tone and step benches were run with `signoff sim signoff/csdac.toml tone` and `step` at the three locked corners, first with a 1e12 ohm shunt (902314e) and then with 1e15 ohm (1e416cb), on the extracted array with `-j 1` for each bench. Two to four other simulations ran beside them (load average 4 to 6 on 8 cores). The figures before are those of the clean-clone CI run of 455a8a4 (Sparse), and a scratch run of the Sparse tone deck at ss_1v62_m40 on this machine gave the same 58.39 dBc, 49.79 dB and 7.978 bit.

| Figure | Corner | Sparse (before) | KLU, 1e12 ohm | KLU, 1e15 ohm |
|---|---|---|---|---|
| Tone SFDR (dBc) | tt_1v80_27 | 58.05 | 57.95 | 58.04 |
| | ss_1v62_m40 | 58.39 | 57.97 | 58.37 |
| | ff_1v98_85 | 58.01 | 58.01 | 58.01 |
| Tone ENOB (bit) | tt_1v80_27 | 7.957 | 7.964 | 7.958 |
| | ss_1v62_m40 | 7.978 | 7.919 | 7.961 |
| | ff_1v98_85 | 7.940 | 7.940 | 7.940 |
| Tone SINAD (dB) | tt_1v80_27 | - | 49.70 | 49.66 |
| | ss_1v62_m40 | 49.79 | 49.43 | 49.69 |
| | ff_1v98_85 | - | 49.56 | 49.56 |
| Power (mW) | tt_1v80_27 | 5.001 | 5.001 | 5.001 |
| | ss_1v62_m40 | 4.296 | 4.296 | 4.296 |
| | ff_1v98_85 | 5.726 | 5.726 | 5.726 |
| Step settling (ns) | tt_1v80_27 | 1.150 | 1.150 | 1.150 |
| | ss_1v62_m40 | 1.341 | 1.341 | 1.341 |
| | ff_1v98_85 | 1.071 | 1.071 | 1.071 |
| Early move, least / greatest delay (LSB) | tt_1v80_27 | 0.02394 / 0.02394 | 0.02399 / 0.02399 | 0.02394 / 0.02394 |
| | ss_1v62_m40 | - | 0.02239 / 0.02240 | 0.0224 / 0.0224 |
| | ff_1v98_85 | - | 0.02602 / 0.02608 | 0.02602 / 0.02608 |

The early-move figures before come from `signoff sim` of the step bench at tt_1v80_27 on the Sparse deck of f205d89 on the same machine. With 1e12 ohm the tone at ss_1v62_m40 lost 0.36 dB of SINAD (0.059 bit of ENOB) and 0.42 dB of SFDR against Sparse. Its record differs from the Sparse one by 0.19 LSB rms, almost all of it in the four spectrum points from 0.55 ns to 0.78 ns after each rising clock edge, where the output switches, and by 0.09 LSB at most in the settled half of each period. The 1e15 ohm record differs by 0.13 LSB rms in the same points. Both shunts are far too small to move the circuit, so the difference is the scatter of the time steps through the switching edges at reltol 1e-3, and the tone's ENOB at ss_1v62_m40 carries about 0.05 bit of it. The 1e15 ohm value is kept because its runs came closest to Sparse, not because the smaller shunt is known to be more accurate.

The run times of the runs with 1e15 ohm are given below. The trim search is shown apart, because it is a deck of its own.

| Run | Trim search (s) | Transient iterations | Transient operating point | Transients (s) | Whole run (s) |
|---|---|---|---|---|---|
| step, tt_1v80_27, Sparse (before) | 41 | 6,972 + 6,877 | true gmin | 346 + 315 | 702 |
| step, tt_1v80_27 | 30 | 6,972 + 6,877 | dynamic gmin | 112 + 114 | 256 |
| step, ss_1v62_m40 | 109 | 6,747 + 6,719 | dynamic gmin | 141 + 126 | 376 |
| step, ff_1v98_85 | 31 | 6,824 + 6,867 | dynamic gmin | 99 + 100 | 229 |
| tone, ss_1v62_m40, Sparse (scratch run) | - | 51,814 | dynamic gmin | 1,158 | - |
| tone, ss_1v62_m40, KLU 1e15 ohm (scratch run) | - | 51,716 | dynamic gmin | 753 | - |
| tone, tt_1v80_27 | 35 | 52,074 | dynamic gmin | 646 | 681 |
| tone, ss_1v62_m40 | 111 | 51,716 | dynamic gmin | 683 | 795 |
| tone, ff_1v98_85 | 38 | 52,945 | dynamic gmin | 732 | 770 |

KLU with the shunt cuts the tone transient at ss_1v62_m40 from 1,158 s to 753 s (scratch runs of the same deck, 51,814 and 51,716 iterations) and a step transient at tt_1v80_27 from about 330 s to about 115 s, and no transient operating point needs true gmin stepping. The benches still miss the budgets of the plan: a tone run takes 11.4 to 13.3 minutes with its trim search against 8 minutes a corner, and a step run 3.8 to 6.3 minutes against 2.5 minutes. Three quarters of each iteration is device evaluation, which the solver does not change, so a further cut must come from fewer iterations or fewer devices.
