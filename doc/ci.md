# Continuous integration

`.ci/run` installs make, patch, rsync, numpy and pytest, checks that ngspice, xschem, Icarus Verilog, Magic, netgen, KLayout, signoff and the sky130A PDK are present, and runs `make test`. That builds the leaf netlists, the logic, the stimuli and the array layout, runs the unit tests of the measurement code, `signoff run` on signoff/current_array.toml and on signoff/csdac.toml, and prints the pending list. Its last line but one is its own wall time (`ci wall time`).

## 1. Last clean-clone run

`.ci/run` was run once in a clean clone of 3ece896 with an empty HOME, on 8 cores, under `/usr/bin/time -v`, on 2026-12-21. current_array ended in SIGNOFF PASS and csdac in SIGNOFF OPEN, with every failing row on the pending list. The run took the time below.

| Measure | Value | Aim |
|---|---|---|
| Wall time | 2,264 s (37.7 minutes) | 30 minutes or less |
| User and system time | 13,875 s (231 core-minutes) | 200 core-minutes or less |
| Largest resident set | 1.3 GB | - |

## 2. Where the time goes

The run folders of that run give the wall time of each run below (from the first to the last file it wrote, with eight runs sharing the machine).

| Bench | Runs | Time a run | Budget a run (plan) |
|---|---|---|---|
| static, resolved | 14 | 130 to 299 s | 3 minutes |
| static, cut at its time-out | 19 | 5 minutes | 3 minutes |
| transfer, cut at its time-out | 1 | 15 minutes | none |
| tone | 3 | 810 to 820 s | 10 minutes |
| step (trim search and both logic delays) | 3 | 231 to 301 s | 3 minutes |
| crossing (with trim search) | 3 | 261 to 291 s | 1.3 minutes |
| current_array, whole run | 1 | about 100 s | 5 minutes for the layout, 9 core-minutes for unit |

Both aims are missed. The static runs whose continued DC sweep restarts points (doc/static.md) cost 95 core-minutes without giving a figure, and the transfer run 15 more. The tone runs on the extracted array take about 13.5 minutes, because the transient of the extracted array needs the Sparse solver (doc/failures/bench-klu-extracted-start.md). If the cut static runs took 3 minutes like the resolved ones, the run would save about 38 core-minutes and come near 193 core-minutes (an estimate from these times, not a run).
