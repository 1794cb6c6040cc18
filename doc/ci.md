# Continuous integration

`.ci/run` installs make, patch, rsync, time, numpy and pytest, checks that ngspice, xschem, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD, signoff, the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) and the sky130A PDK are present, and runs `make test`. That builds the leaf netlists, the logic, the stimuli and the array layout, runs the unit tests of the measurement code, `signoff run` on signoff/current_array.toml and on signoff/csdac.toml, and prints the pending list. Its last line but one is its own wall time (`ci wall time`).

## 1. Last clean-clone run

`.ci/run` was run in a clean clone of cfe294b with an empty HOME, on 8 cores, under `/usr/bin/time -v`, on 2026-12-21. current_array ended in SIGNOFF PASS and csdac in SIGNOFF OPEN, with its one failing row (cells_transfer_error) on the pending list, and the run exited 0. The three planted faults of csdac and the one of current_array were caught, and every row figure was the same as in the run of 455a8a4 before it, whose commit differs only in the model bench's file reading. The two runs took the time below.

| Measure | cfe294b | 455a8a4 | Aim |
|---|---|---|---|
| Wall time | 2,240 s (37.3 minutes) | 2,142 s (35.7 minutes) | 30 minutes or less |
| User and system time | 14,316 s (239 core-minutes) | 13,438 s (224 core-minutes) | 200 core-minutes or less |
| Largest resident set | 1.3 GB | 1.3 GB | - |

The tone runs took 894 s to 954 s in the run of cfe294b against 754 s to 790 s before, on the same decks, so the machine ran about 20 % slower.

## 2. Where the time goes

The run folders of the run of 455a8a4 give the wall time of each run below (from the first to the last file it wrote, with eight runs sharing the machine). The model bench runs two ngspice processes at once, so its core time is up to twice its wall time.

| Bench | Runs | Time a run | Run time in all | Budget a run (plan) |
|---|---|---|---|---|
| static | 33 | 65 to 594 s | 117 minutes | 3 minutes |
| transfer, cut at its time-out | 1 | 10 minutes | 10 minutes | none |
| tone (trim search and transient) | 3 | 754 to 790 s | 38 minutes | 10 minutes |
| step (trim search and both logic delays) | 3 | 200 to 349 s | 14 minutes | 3 minutes |
| crossing (trim search and transient) | 3 | 175 to 268 s | 12 minutes | 1.3 minutes |
| model (two lanes of block runs, then Icarus) | 3 | 237 to 382 s | 15 minutes | 4 minutes |
| startup | 3 | 79 to 108 s | 5 minutes | 1.3 minutes |
| flow | 1 | 141 s | 2.4 minutes | 4 minutes |
| logic | 1 | 6 s | 0.1 minutes | 4 minutes |
| planted faults of csdac | 3 | 215 s in all | 3.6 minutes | 2.3 minutes |
| current_array, whole run | 1 | about 100 s | 1.7 minutes | 5 minutes for the layout, 9 core-minutes for unit |

Both aims are missed, by 5.7 minutes and 24 core-minutes in the run of 455a8a4 and by 7.3 minutes and 39 core-minutes in the run of cfe294b. The static runs set most of it: with mismatch some points of the state sweep still restart (up to 21 in one run at ss_1v62_m40), each by source stepping, and the three slowest runs (ss_1v62_m40 samples 4, 8 and 9) took 563 s to 594 s. The previous clean-clone run, of b7a97e6, took 2,128 s and 257 core-minutes, cut three static runs at their 10-minute time-out and ran no model, logic or flow bench; the restart fix (doc/failures/bench-static-restarts.md, section 6) took the static runs from about 160 to 117 minutes of run time. The transfer run gives no figure for its 10 minutes. The tone runs on the extracted array take about 13 minutes each with eight runs side by side (doc/trtol.md, section 4).
