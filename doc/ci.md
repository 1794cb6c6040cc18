# Continuous integration

`.ci/run` installs make, patch, rsync, numpy and pytest, checks that ngspice, xschem, Icarus Verilog, signoff and the sky130A PDK are present, and runs `make test`: the unit tests of the measurement code, `signoff run signoff/csdac.toml`, and a print of the pending list. It prints its own wall time as its last line but one (`ci wall time`).

Two runs of `.ci/run` in a clean clone with an empty HOME on 2026-12-20, on 8 cores, took 1,987 s and 1,811 s and ended in SIGNOFF OPEN, with the same figures. That is above the 30 minutes that CI aims at. The three tone runs take about 17 minutes each and the static runs whose first codes pass go on for several minutes, and these set the time. The landing run's own wall time is in its log and is not recorded here, because it is made after this revision lands.
