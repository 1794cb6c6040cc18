# Continuous integration

`.ci/run` installs make, patch, rsync, time, numpy and pytest, checks that ngspice, xschem, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD, signoff, the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) and the sky130A PDK are present, and runs `make test`. That builds the leaf netlists, the logic, the stimuli and the array layout, runs the unit tests of the measurement code, `signoff run` on signoff/current_array.toml and on signoff/csdac.toml, and prints the pending list. Its last line but one is its own wall time (`ci wall time`). `signoff run` uses SIGNOFF_JOBS cores, by default every core of the machine (`nproc`).

CI must end within 30 minutes on 8 cores and within 150 core-minutes (user and system time of `/usr/bin/time -v` around `.ci/run`), and every bench's time-out must hold at least three times its longest run, so that a machine twice as slow still passes.

## 1. Last clean-clone run

`.ci/run` was run in a clean clone of 1368ffb beside the shared folder, with an empty HOME, under `/usr/bin/time -v`, on 2026-12-21, with nothing else on the machine. Both configurations ended in SIGNOFF PASS and the run exited 0. The machine and the figures are given below.

| Measure | Value | Aim |
|---|---|---|
| Machine | `nproc` 8, Intel(R) Xeon(R) Processor @ 2.00GHz, one 35.8 MiB L3 cache | - |
| Wall time | 1,287 s (21.5 minutes) | 30 minutes or less |
| User and system time | 7,739 s (129 core-minutes) | 150 core-minutes or less |
| Largest resident set | 1.3 GB | - |
| Longest run against its time-out | 3.5 times or more for every bench (least for the step, 257 s against 15 minutes) | 3 times or more |

## 2. Where the time goes

The table below gives each bench's runs in the clean-clone CI run of 455a8a4 (before) and of 1368ffb (after), on the same kind of machine with eight runs side by side. A run's time is from the first to the last file of its run folder, so a command bench's time holds its trim search. The iterations and the time an iteration are those of the transient (ngspice `rusage`), and the model bench's are those of its crossing and step decks. The model bench runs two ngspice processes at once, so its core time is up to twice its wall time.

| Bench | Runs | Time a run, before | Time a run, after | Iterations a run, after | Time an iteration, after (ms) | Core-minutes, after | Budget a run (plan) | Time-out |
|---|---|---|---|---|---|---|---|---|
| static | 33 | 65 to 594 s | 55 to 143 s | - | - | 42.9 | 2 minutes | 15 minutes |
| transfer | 1 | cut at 10 minutes | 141 s | - | - | 2.4 | 3 minutes | 10 minutes |
| tone | 3 | 754 to 790 s | 670 to 691 s | 51,716 to 52,945 | 12.0 to 12.2 | 34.0 | 8 minutes | 45 minutes |
| step (two transients) | 3 | 200 to 349 s | 234 to 257 s | 6,719 to 6,972 each | 11.4 to 14.4 | 12.1 | 2.5 minutes | 15 minutes |
| crossing | 3 | 175 to 268 s | 142 to 160 s | 9,692 to 10,189 | 10.6 to 11.5 | 7.7 | 1.2 minutes | 30 minutes |
| startup (two transients) | 3 | 79 to 108 s | 124 to 134 s | 9,449 to 13,085 in all | 9.4 to 12.6 | 6.4 | 1.2 minutes | 30 minutes |
| loop | 3 | about 2 s | 1 s | - | - | 0.0 | 1.2 minutes | 30 minutes |
| model (two lanes, then Icarus) | 3 | 237 to 382 s | 210 to 226 s | 9,692 to 10,189 and 6,747 to 6,972 | 13.6 to 16.6 | up to 21.6 | 3 minutes | 20 minutes |
| logic | 1 | 6 s | 15 s | - | - | 0.2 | 3 minutes | 30 minutes |
| flow | 1 | 141 s | 176 s | - | - | 2.9 | 3 minutes | 15 minutes |
| unit (current_array) | 90 | - | 2 to 8 s | - | - | 4.8 | 2 minutes in all | 30 minutes |
| planted faults of csdac | 3 | 215 s in all | 177 s in all | - | - | about 4 | 2 minutes | as their benches |

The startup bench took longer after than before although its deck is cheaper alone (KLU, 136 s against 159 s for Sparse in a pair of hand runs, design-failure note on the startup clock glitch), because in the run of 1368ffb it ran beside the tone and step transients and no longer beside the static runs. The budgets of the plan are met by the transfer and loop benches, by the static runs but one (tt_1v80_27 sample 1 with ten restarts, 143 s) and by the logic and flow, and missed by the tone, step, crossing, startup and model benches. Three quarters of a transient iteration is the evaluation of about 1,640 MOSFETs, which no solver setting changes (transient settings of the tone and step benches, section 5.1), so those benches need fewer iterations or fewer devices to reach their budgets. The whole run meets both aims all the same.

## 3. What changed

The cost fell from 239 to 129 core-minutes through the changes below, each recorded with its runs where it is named. No sample count, corner, bench length or row was reduced, and every figure of the run of 1368ffb equals that of 455a8a4 within the comparisons allowed (1 dB of SFDR, 20 ps of settling, 0.01 LSB of INL).

| Change | Where recorded | Effect |
|---|---|---|
| tone and step on KLU with a 1e15 ohm node shunt in place of Sparse | transient settings of the tone and step benches, section 5 | factorisation and solve from 11 ms to 2 ms an iteration, no true gmin stepping at any operating point |
| crossing on KLU with a 1e12 ohm shunt, startup on KLU | design-failure notes on the crossing solver and the startup clock glitch | crossing deck from 385 s to 177 s in a pair of hand runs at tt_1v80_27 |
| static, transfer and trim decks on KLU with a 1e12 ohm shunt, maxord = 1, one analysis for all 32 trim codes, five points a state | doc/static.md, sections 3 and 5; design-failure notes on the static sweep's restarts (section 8), the first points of a DC analysis and the KLU fallback crash | no restart at the second and third points of an analysis at ss_1v62_m40, trim search at ss_1v62_m40 from 101 s to 27 s, 33 static runs from 117 to 43 core-minutes |
| transfer bench sweeps the 32 carry codes, `make transfer` all 256 | doc/static.md, section 1 | from a cut run to 141 s |

## 4. Cores of sign-off

The same commit (1368ffb) was run whole twice in clean clones, one after the other, with nothing else on the machine, first with every core and then with six. The figures are given below.

| Cores of `signoff run` | Wall time | User and system time | Time of the csdac rows | Time of the csdac faults | Verdicts |
|---|---|---|---|---|---|
| 8 (SIGNOFF_JOBS unset) | 1,287 s (21.5 minutes) | 7,739 s (129 core-minutes) | 1,016 s | 177 s | SIGNOFF PASS, SIGNOFF PASS |
| 6 (SIGNOFF_JOBS=6) | 1,544 s (25.7 minutes) | 8,269 s (138 core-minutes) | 1,280 s | 154 s | SIGNOFF PASS, SIGNOFF PASS |

With six cores no run became cheaper (the tone took 681 s to 718 s against 670 s to 691 s, the static runs 43.0 core-minutes against 42.9), and the tone runs, which sign-off starts after the static runs, began later and set a longer wall time. This machine has one 35.8 MiB L3 cache for its 8 cores, so eight runs side by side do not slow each other as they did on the slower machine that ran f205d89, whose 8 cores share an 8 MiB L3 cache. Sign-off therefore uses every core, and SIGNOFF_JOBS stays for a machine where fewer serve better.

## 5. Earlier runs

The earlier clean-clone runs below used the benches before these changes.

| Run | Machine | Wall time | Core-minutes | Verdict of csdac |
|---|---|---|---|---|
| 455a8a4 | 8 cores | 2,142 s | 224 | SIGNOFF OPEN (transfer cut) |
| cfe294b | 8 cores | 2,240 s | 239 | SIGNOFF OPEN (transfer cut) |
| f205d89 | 8 cores, a slower machine of the same kind | 4,522 s | 457 | SIGNOFF FAIL (five runs passed their time-outs) |

On the slower machine the tone took about 36 minutes a corner with eight runs side by side (52,074 iterations at about 40 ms), three static runs at ss_1v62_m40 and two step runs passed their 15-minute time-outs and the transfer run its 10 minutes (design review, R20 and R21).
