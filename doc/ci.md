# Continuous integration

`.ci/run` installs make, patch, rsync, time, numpy and pytest, checks that ngspice, xschem, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD, signoff, the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) and the sky130A PDK are present, and runs `make test`. That builds the leaf netlists, the logic, the stimuli and the array layout, runs the unit tests of the measurement code, `signoff run` on signoff/current_array.toml and on signoff/csdac.toml, and prints the pending list. Its last line but one is its own wall time (`ci wall time`).

## 1. Last clean-clone run

`.ci/run` was run once in a clean clone of b7a97e6 with an empty HOME, on 8 cores, under `/usr/bin/time -v`, on 2026-12-21. current_array ended in SIGNOFF PASS and csdac in SIGNOFF OPEN, with every failing row on the pending list, and the run exited 0. The run took the time below.

| Measure | Value | Aim |
|---|---|---|
| Wall time | 2,128 s (35.5 minutes) | 30 minutes or less |
| User and system time | 15,397 s (257 core-minutes) | 200 core-minutes or less |
| Largest resident set | 1.3 GB | - |

## 2. Where the time goes

The run folders of that run give the wall time of each run below (from the first to the last file it wrote, with eight runs sharing the machine).

| Bench | Runs | Time a run | Budget a run (plan) |
|---|---|---|---|
| static, finished | 30 | 78 to 551 s | 3 minutes |
| static, cut at its time-out | 3 | 10 minutes | 3 minutes |
| transfer, cut at its time-out | 1 | 10 minutes | none |
| tone (trim search and transient) | 3 | 854 to 902 s | 10 minutes |
| step (trim search and both logic delays) | 3 | 262 to 419 s | 3 minutes |
| crossing (trim search and transient) | 3 | 200 to 308 s | 1.3 minutes |
| startup | 3 | 111 to 147 s | 1.3 minutes |
| current_array, whole run | 1 | about 100 s | 5 minutes for the layout, 9 core-minutes for unit |

Both aims are missed. The static runs add up to about 160 minutes of run time: the state sweep restarts points from junction defaults (doc/failures/bench-static-restarts.md), none to about 18 a run with mismatch (counted from the gmin and source stepping notes of each log, less the first point of each analysis), each costing about 20 s or more with eight runs side by side, and a run without restarts takes 1.3 to 3 minutes. The transfer run gives no figure for its 10 minutes. The tone runs on the extracted array take about 15 minutes with eight runs side by side (doc/trtol.md, section 4). The previous clean-clone run, of 3ece896 with the clocked static method and a 5-minute static time-out, took 2,264 s and 231 core-minutes and resolved 14 of its 33 static runs.
