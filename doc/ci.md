# Continuous integration

`.ci/run` installs make, patch, rsync, time, numpy and pytest, checks that ngspice, xschem, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD, signoff, the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) and the sky130A PDK are present, and runs `make test`. That builds the leaf netlists, the logic, the stimuli and the array layout, runs the unit tests of the measurement code, `signoff run` on signoff/current_array.toml, signoff/csdac.toml and signoff/csdac_hot.toml (the settling row at slow transistors, 1.62 V and 85 C), and prints the pending list. Its last line but one is its own wall time (`ci wall time`). `signoff run` uses SIGNOFF_JOBS cores, by default every core of the machine (`nproc`).

CI must end within 30 minutes on 8 cores and within 150 core-minutes (user and system time of `/usr/bin/time -v` around `.ci/run`), and every bench's time-out must hold at least three times its longest run, so that a machine twice as slow still passes.

## 1. Last clean-clone run

`.ci/run` was run as `HOME=$(mktemp -d) bash .ci/run` in a clean clone of 4fb6643 beside the shared folder, under `/usr/bin/time -v`, on 2026-12-22, with nothing else on the machine. All three configurations ended in SIGNOFF PASS and the run exited 0. Commit 4fb6643 holds the circuits and configurations of b059b55; its step bench takes the latest settling of each output alone with one vecmax, and gives the same figures. Every row figure and bench figure that the documents take from the run of b059b55 came out the same in this run. The machine and the figures are given below.

| Measure | Value | Aim |
|---|---|---|
| Machine | `nproc` 8, Intel(R) Xeon(R) Processor @ 2.00GHz, one 35.8 MiB L3 cache | - |
| Wall time | 1,458 s (24.3 minutes; `ci wall time` 1,458 s) | 30 minutes or less |
| User and system time | 7,678 s (128 core-minutes) | 150 core-minutes or less |
| Largest resident set | 1.3 GB | - |
| Longest run against its time-out | 4.1 times or more for every bench (least for the model, 286 s against 20 minutes) | 3 times or more |

The run before it, of 241289e (documents only on b059b55) on the same machine, took 1,418 s and 126 core-minutes, with every time-out at least 4.2 times its longest run. The run of b059b55, on a machine with `nproc` 8 and an AMD EPYC processor with one 32 MiB L3 cache, took 860 s and 78 core-minutes, with every time-out at least 6.1 times its longest run (the model, 197 s). The run of 127971d on that AMD machine took 809 s and 82 core-minutes and ended in SIGNOFF PASS for current_array and csdac; it had no csdac_hot configuration, and switch-driver keepers of 0.42 um. b059b55 and 241289e hold the same circuits and benches, and the run of 241289e took 1.6 times the core time and 1.6 times the wall time of that of b059b55, so for this design the Intel machine is the slower by about that factor.

Before that, the run of e1c9666 on the AMD machine took 723 s and 71 core-minutes and ended in SIGNOFF FAIL, because ff_1v98_85 sample 9 of the static bench crashed (design review R42). That run had switches of twice the first W/L, and its other binding rows were met. The run of 0ed7935, with the first drawn array, on an Intel machine like that of 4fb6643, took 1,281 s and 127 core-minutes (section 5). Since then the array was redrawn (the same devices, about 4 % more extracted capacitors), the switches were made 1.5 times their first W/L, the keepers 1.0 um, and the csdac_hot configuration was added, whose one step run took 211 s; the run of 4fb6643 took 128 core-minutes all the same.

## 2. Where the time goes

The table below gives each bench's runs in the clean-clone CI run of 4fb6643, with eight runs side by side, beside the run of 0ed7935 on the same kind of Intel machine. A run's time is from the first to the last file of its run folder, so a command bench's time holds its trim search, and the time an iteration is a run's time over its transient iterations, so it holds the trim search and the operating points too. The model bench runs two ngspice processes at once, so its core time is up to twice its wall time.

| Bench | Runs | Time a run, 0ed7935 | Time a run, 4fb6643 | Transient iterations a run, 4fb6643 | Time an iteration, 4fb6643 (ms) | Core-minutes, 4fb6643 | Budget a run (plan) | Time-out |
|---|---|---|---|---|---|---|---|---|
| static | 33 | 47 to 119 s | 46 to 175 s | - | - | 42.3 | 2 minutes | 15 minutes |
| transfer | 1 | 145 s | 122 s | - | - | 2.0 | 3 minutes | 10 minutes |
| tone | 3 | 704 to 725 s | 635 to 649 s | 51,490 to 52,832 | 12.3 to 12.6 | 32.2 | 8 minutes | 50 minutes |
| step (two transients) | 3 | 235 to 263 s | 197 to 246 s | 13,468 to 13,839 | 14.4 to 18.3 | 10.9 | 2.5 minutes | 20 minutes |
| step of csdac_hot, ss_1v62_85 (two transients) | 1 | - | 211 s | 13,257 | 15.9 | 3.5 | 2.5 minutes (as the step) | 20 minutes |
| crossing | 3 | 106 to 127 s | 89 to 115 s | 4,736 to 5,026 | 17.8 to 23.0 | 4.9 | 1.2 minutes | 30 minutes |
| startup (two transients) | 3 | 120 to 137 s | 116 to 151 s | 9,717 to 13,920 | 10.4 to 12.0 | 6.6 | 1.2 minutes | 30 minutes |
| loop | 3 | 1 s or less | 1 s or less | - | - | 0.0 | 1.2 minutes | 30 minutes |
| model (two lanes, then Icarus) | 3 | 204 to 224 s | 167 to 286 s | 11,561 to 11,977 | 14.4 to 24.3 | up to 21.8 | 3 minutes | 20 minutes |
| logic | 1 | 12 s | 9 s | - | - | 0.2 | 3 minutes | 30 minutes |
| flow | 1 | 185 s | 150 s | - | - | 2.5 | 3 minutes | 15 minutes |
| unit (current_array) | 90 | 3 to 7 s | 2 to 6 s | - | - | 4.4 | 2 minutes in all | 30 minutes |
| gradient and wiring (current_array) | 2 | - | 2 s and less than 1 s | - | - | 0.0 | - | 30 minutes |
| planted faults of csdac | 3 | 181 s in all | 178 s in all | - | - | 3.2, up to 6.1 with the model's two lanes | 2 minutes | as their benches |

On this machine the budgets of the plan are met by the transfer, loop, logic and flow benches, and missed by 5 of the 33 static runs (all at ss_1v62_m40, the longest 175 s) and by the tone, step, crossing, startup and model benches, which the whole run absorbs inside both aims. Since 1446428 the static decks start every analysis with dynamic gmin stepping, also at 1.8 V and 1.98 V, where they went straight to source stepping before.

The same benches took the times below alone at one corner before and after, from the runs that the changes are recorded with. Each pair of hand runs ran side by side, and the `signoff sim` runs with two to four other simulations on the machine.

| Deck | Before | After | Run |
|---|---|---|---|
| step, tt_1v80_27, least logic delay | Sparse: operating point by true gmin stepping in 140 s, 6,972 iterations at 29.0 ms | KLU: dynamic gmin stepping in 14 s, 6,971 iterations at 17.7 ms | hand runs A and B, transient settings note, section 5.1 |
| tone, ss_1v62_m40 | Sparse: 51,814 iterations, 1,158 s of transient | KLU: 51,716 iterations, 753 s of transient | scratch runs, transient settings note, section 5.4 |
| crossing, tt_1v80_27 | Sparse, 2 ps: 9,691 iterations at 27.3 ms, 264 s of transient | KLU, 5 ps: 5,029 iterations, 79 s of transient | design-failure note on the crossing solver |
| startup, tt_1v80_27 | Sparse: 11,500 iterations, 148 s of transient | KLU: 11,239 iterations, 126 s of transient | design-failure note on the crossing solver, startup pair |
| static, tt_1v80_27 nominal | 91 s (plain ngspice, b7a97e6) | 63 s (b4e1377) | doc/static.md, section 6, and the note on the static sweep's restarts, section 6 |

The startup bench took longer in CI after than before although its deck is cheaper alone, because in the run of 0ed7935 it ran beside the tone and step transients and no longer beside the static runs. In that run the budgets of the plan were met by the transfer, loop and static benches (the longest static run, tt_1v80_27 sample 1 with ten restarts, took 119 s) and by the logic, and missed by the tone, step, crossing, startup, model and flow benches. Three quarters of a transient iteration is the evaluation of about 1,640 MOSFETs, which no solver setting changes (transient settings of the tone and step benches, section 5.1), so those benches need fewer iterations or fewer devices to reach their budgets. The whole run meets both aims all the same.

## 3. What changed

The cost fell from 239 to 127 core-minutes through the changes below, each recorded with its runs where it is named. No sample count, corner, bench length or row was reduced. Every figure of the run of 0ed7935 equals that of 455a8a4 within the comparisons allowed (1 dB of SFDR, 20 ps of settling, 0.01 LSB of INL), and the crossing margins moved by 0.2 mV at most.

| Change | Where recorded | Effect |
|---|---|---|
| tone and step on KLU with a 1e15 ohm node shunt in place of Sparse | transient settings of the tone and step benches, section 5 | factorisation and solve from 11 ms to 2 ms an iteration, no true gmin stepping at any operating point |
| crossing on KLU with a 1e12 ohm shunt and a 5 ps step limit, startup on KLU | design-failure notes on the crossing solver and the startup clock glitch | crossing deck from 385 s to 79 s of transient in hand runs at tt_1v80_27 |
| static, transfer and trim decks on KLU with a 1e12 ohm shunt, maxord = 1, one analysis for all 32 trim codes, five points a state | doc/static.md, sections 3 and 5; design-failure notes on the static sweep's restarts (section 8), the first points of a DC analysis and the KLU fallback crash | no restart at the second and third points of an analysis at ss_1v62_m40, trim search at ss_1v62_m40 from 101 s to 27 s, 33 static runs from 117 to 38 core-minutes |
| transfer bench sweeps the 32 carry codes, `make transfer` all 256 | doc/static.md, section 1 | from a cut run to 145 s |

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
| 0ed7935 | 8 cores, Intel(R) Xeon(R) Processor @ 2.00GHz | 1,281 s | 127 | SIGNOFF PASS |
| 455a8a4 | 8 cores | 2,142 s | 224 | SIGNOFF OPEN (transfer cut) |
| cfe294b | 8 cores | 2,240 s | 239 | SIGNOFF OPEN (transfer cut) |
| f205d89 | 8 cores, a slower machine of the same kind | 4,522 s | 457 | SIGNOFF FAIL (five runs passed their time-outs) |

On the slower machine the tone took about 36 minutes a corner with eight runs side by side (52,074 iterations at about 40 ms), three static runs at ss_1v62_m40 and two step runs passed their 15-minute time-outs and the transfer run its 10 minutes (design review, R20 and R21).
