# csdac

csdac is an 8-bit, 400 MS/s current-steering DAC macro on SKY130 for the
direct-digital-synthesis transmit path of a radio chip. It steers 2.00 mA full
scale into 50 ohm and 2 pF per side to AVDD, runs from 1.62 V to 1.98 V and
from -40 C to 85 C, and is segmented 4+4: fifteen unary MSB cells of sixteen
units each and four binary LSB cells of 8, 4, 2 and 1 units. Every cell has a
rising-edge flip-flop and a switch driver whose falling edge is delayed, so
that the complementary switch gates cross high, above the switch turn-on
voltage. Both switches then conduct through the transition and the common
source node of the cell barely moves. The datasheet is doc/datasheet.md.

## 1. Block diagram

The signal path from the code input to the current outputs is shown below.

```
  D[7:0] --> logic: input register -> 4-to-15 decoder | LSB delay match -> output register
                                                  | 19 data lines (d_cosim in ngspice)
  CLK ---> clock_buffer -----------------> 19 x cell_flop + switch_driver (capture on CLK rising)
                                                  | SWP/SWN, crossing held high
  VREF --> bias (op-amp, res_high_po, TRIM[4:0]) --VBN--> current_array (drawn) --> IOUTP, IOUTN
                   \--> cascode_bias ----------------VBC--/   (15 x 16 units, 8/4/2/1 LSB units, dummy ring, 19 switch pairs)
```

A code sampled at rising edge k reaches the output after rising edge k+2. The
full scale scales with the trim code as (60 + code) / 75, so code 15 is
nominal.

## 2. Results

The drawn current_array is simulated from its capacitance-only extraction in
every bench that holds it, and the other blocks from their schematics with
estimated wire loads. The extracted columns below come from `signoff run
signoff/csdac.toml` in the clean-clone CI run of b059b55 (`.ci/run` with an
empty HOME on 2026-12-22, 8 cores). The schematic columns come from
`signoff sim --schematic` of the tone, step and crossing benches over the
three corners on 2e4c5ba, whose circuits are those of b059b55, where the
array is its SPICE netlist without wire loads. The current_array was redrawn
at 93645d9 (doc/layout.md), and its switches have had 1.5 times their first
W/L since e8968ea, so that the step settles with the shielded common-source
nets (doc/failures/layout-shielded-cs-settling.md). Since 2e4c5ba each switch
driver's keepers are 1.0 um wide, so that the step settles at slow
transistors, 1.62 V and 85 C too
(doc/failures/switching-keeper-hot-settling.md). The tone at ss_1v62_m40
carries about 0.05 bit of ENOB of scatter from the time steps through the
switching edges.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit | Bench |
|---|---|---|---|---|---|---|---|---|
| SFDR, bin 13 (dBc) | 58.41 | 58.16 | 57.95 | 58.38 | 58.27 | 58.08 | min 48 | tone |
| ENOB, bin 13 (bit) | 8.010 | 7.974 | 7.985 | 7.978 | 8.006 | 7.937 | min 7 | tone |
| Power, transistor circuit (mW) | 4.998 | 5.009 | 4.333 | 4.304 | 5.787 | 5.738 | max 11 at tt | tone |
| Full-scale settling (ns) | 0.996 | 1.140 | 1.146 | 1.264 | 0.928 | 1.070 | max 1.5 | step |
| Trim code | 15 | 15 | 24 | 23 | 6 | 5 | 0 to 31 | tone, static |
| Full scale after trim (mA) | 2.0095 | 2.0122 | 2.0107 | 1.9903 | 2.0126 | 1.9856 | 1.96 to 2.04 | tone, static |
| MSB crossing above switch turn-on (mV) | 210.9 | 201.1 | 185.4 | 175.0 | 235.9 | 224.0 | min 50 | crossing |
| Least LSB crossing above its turn-on (mV) | 209.3 | 199.2 | 192.3 | 181.0 | 205.8 | 194.1 | min 50 | crossing |
| Common-source dip (mV) | 32.6 | 6.0 | 25.3 | 5.3 | 41.5 | 7.9 | - | crossing |
| Least stack margin (mV) | 106.2 | 106.4 | 122.9 | 125.0 | 96.0 | 99.2 | - | crossing |
| CLK pin to crossing (ns) | 0.352 | 0.355 | 0.514 | 0.519 | 0.281 | 0.284 | 0.6 or less (plan) | crossing |

An ideal zero-order-hold DAC fed the same 128 codes gives 58.23 dBc and
8.011 bit on the same measure (tests/test_ideal_tone.py). The power row
counts the transistor circuit only, because the logic runs in d_cosim and
draws no current; the logic's own power from the flow is 1.84 mW at most
(section 2.4). The extracted step settles 0.12 ns to 0.14 ns later than the
schematic one, because behind the AVSS shields each MSB cell's 120 fF to
125 fF of common-source wiring moves with its common-source node in a
full-scale step. The first drawn array settled in 1.150, 1.341 and 1.071 ns
(CI run of 0ed7935), with common-source wiring of 66 fF to 161 fF that lay
mostly between cells.

The same CI run holds the settling row at ss_1v62_85 (ss, 1.62 V, 85 C, high
resistors and capacitors), the slowest crossing of supply and temperature,
through `signoff run signoff/csdac_hot.toml` (SIGNOFF PASS): the extracted
step settles in 1.380 ns there, against 1.551 ns with the 0.42 um keepers
(`signoff run signoff/csdac_hot.toml` on 04414fe, extracted array, SIGNOFF
FAIL).

The bias loop holds no part of the array, and its figures from the same CI
run are given below.

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | Limit | Bench |
|---|---|---|---|---|---|
| Loop phase margin (deg) | 93.04 | 95.93 | 91.15 | min 60 | loop |
| Start-up to 1 % (us) | 1.501 | 1.501 | 1.385 | max 5 | startup |

### 2.1 Static linearity

The static bench sets each cell's slave latch in DC and sweeps the twenty cell
states in one continued DC sweep, then builds the 256 codes from them
(doc/static.md). The table gives the worst INL and DNL of every static run of
the clean-clone CI run of b059b55, on the extracted array. Every run finished
and every cell of every run was read at a rail.

| Corner | Nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 INL / DNL (LSB) | 0.0006 / 0.0007 | 0.1421 / 0.0654 | 0.0586 / 0.0688 | 0.1156 / 0.0506 | 0.0429 / 0.0633 | 0.0641 / 0.0752 | 0.1515 / 0.0680 | 0.0880 / 0.1270 | 0.0670 / 0.0771 | 0.0961 / 0.0876 | 0.0536 / 0.0617 |
| ss_1v62_m40 INL / DNL (LSB) | 0.0009 / 0.0009 | 0.1701 / 0.0776 | 0.0697 / 0.0819 | 0.1390 / 0.0613 | 0.0512 / 0.0761 | 0.0751 / 0.0900 | 0.1799 / 0.0804 | 0.1046 / 0.1510 | 0.0791 / 0.0925 | 0.1129 / 0.1040 | 0.0654 / 0.0743 |
| ff_1v98_85 INL / DNL (LSB) | 0.0006 / 0.0007 | 0.1255 / 0.0580 | 0.0522 / 0.0612 | 0.1020 / 0.0446 | 0.0381 / 0.0562 | 0.0583 / 0.0672 | 0.1349 / 0.0611 | 0.0781 / 0.1122 | 0.0600 / 0.0674 | 0.0866 / 0.0782 | 0.0474 / 0.0548 |

All 33 runs lie well inside the 0.5 LSB INL and 0.3 LSB DNL rows and the
0.25 LSB INL stretch row (worst 0.1799 LSB INL and 0.1510 LSB DNL, both at
ss_1v62_m40). The 33 runs took 27 s to 115 s each in that run (doc/ci.md).
The full-scale row is met at every corner (2.0122, 1.9903 and 1.9856 mA
nominal, codes 15, 23 and 5), and every sample trimmed to between 1.9853 and
2.0122 mA. Since 1446428 the static decks start every analysis with dynamic
gmin stepping at every supply. Before that, ff_1v98_85 sample 9 crashed in
the CI run of e1c9666 after source stepping failed at its first point, the
case of design review R42.

The 30-seed run of `make mc SAMPLES=30` on e8968ea (one `signoff sim -j 5`
of the static bench over the three corners, extracted array, 14.3 minutes on
the 8-core machine of section 2.5 beside three schematic runs) finished all
90 sample runs and the three nominal runs, and every one of them lies inside
the INL and DNL rows and the INL stretch row. Its circuits differ from
b059b55 only in the switch drivers' keepers, and the static bench holds every
switch gate at a rail; the 30-seed run was not repeated on b059b55.

| Corner | Finished | INL mean (LSB) | INL sigma | INL worst | DNL mean (LSB) | DNL sigma | DNL worst |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 30 | 0.1074 | 0.0381 | 0.1874 | 0.0725 | 0.0178 | 0.1270 |
| ss_1v62_m40 | 30 | 0.1283 | 0.0456 | 0.2227 | 0.0865 | 0.0211 | 0.1510 |
| ff_1v98_85 | 30 | 0.0956 | 0.0339 | 0.1670 | 0.0644 | 0.0158 | 0.1122 |

The worst INL of 0.2227 LSB (ss_1v62_m40 sample 19) is above the 0.2167 LSB
of the first drawn array's run on ecbbd56, which finished 89 of its 90 runs.
The kit's mismatch is random only, so the mirrored placement cannot change
these figures, and the draws differ between the two arrays because the
extracted devices are numbered differently. The placement's gain is against
gradients, which no bench with the kit's models sees (section 2.2).

The transfer bench sweeps the twenty states, codes 0 and 255 and both sides
of every MSB carry (32 codes) at tt_1v80_27. In the CI run of b059b55 the
swept codes and the sum of the twenty cell states differ by 0.0000 LSB (row
limit 0.02 LSB). `make transfer` on daa4e32, on the first drawn array, swept
all 256 codes in 668 s: the swept transfer and the sum of the states differ by
0.0000 LSB, and both give 0.0006 LSB INL and DNL. It was not run on the
redrawn array.

### 2.2 Drawn array

The current_array figures below come from `signoff run
signoff/current_array.toml` in the same CI run (SIGNOFF PASS), and from the
layout script (doc/layout.md). The rows marked project are the project's own
rows in that configuration.

| Figure | Value | Limit |
|---|---|---|
| Unit sigma/mean, 30 seeds, tt / ss / ff | 0.713 % / 0.854 % / 0.629 % | max 1 % |
| DRC, LVS, LEF | no error, match, pins and obstructions agree | clean |
| Endpoint INL under a 1 % linear gradient, worst direction | 0.0033 LSB | max 0.02 LSB (project) |
| INL / DNL under a 1 % quadratic gradient from the centre | 0.0425 / 0.0786 LSB | max 0.1 LSB each (project) |
| MSB common-source wiring, least to greatest | 120.3 fF to 125.3 fF | max 150 fF (project) |
| Spread of the MSB common-source wiring | 4.17 % | max 10 % (project) |
| Size | 130.00 um x 226.88 um | - |
| Worst AVSS drop at 2 mA, typical / high-end resistances | 0.041 mV / 0.058 mV | max 0.2 mV at high-end (`make gds`) |
| Output wiring, IOUTP / IOUTN | 37.0 fF / 42.5 fF | - |
| Output capacitance at code 0, IOUTP / IOUTN, tt | 57.3 fF / 210.9 fF | 0.3 pF or less (plan) |

The output capacitance includes the switch drains and, through the switches
that are on, the common-source nodes of those cells, so it follows the code
(doc/layout.md, section 6, from `signoff sim` of the outcap bench on e8968ea).
The first drawn array left 0.0852 LSB of INL under the linear
gradient and 0.1792 LSB under the quadratic one.

### 2.3 Real-number model

The real-number model (doc/model.md) takes every cell parameter from block
runs at its corner on the extracted array. The model bench of the same CI
run gave the figures below beside the transistor tone.

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | Limit |
|---|---|---|---|---|
| Model SFDR, bin 13 (dBc) | 58.31 | 58.37 | 58.31 | min 48 at tt |
| Transistor SFDR, bin 13, extracted (dBc) | 58.16 | 58.38 | 58.08 | - |
| Model against transistors (dB) | 0.15 | -0.01 | 0.23 | max 3 at tt (goal) |
| Model ENOB, bin 13 (bit) | 7.993 | 8.004 | 7.987 | - |
| Model SFDR, bin 61 (dBc) | 52.16 | 54.18 | 51.34 | min 50 (stretch) |

The bin-61 figure at ff_1v98_85 is the closest to its row. It follows the
switches' gate feedthrough, which grows with their size, and with twice the
first switches' W/L it fell to 49.49 dBc (CI run of e1c9666). It moves with
the switch drivers' keepers too: 50.37 dBc with 0.42 um keepers (CI run of
127971d), 49.53 dBc with 1.5 um (`signoff sim` of the model bench) and
51.34 dBc with the 1.0 um of this design.

`make model` on b059b55 (tt_1v80_27, unit sigma of 0.714 % from the CI run's
ten static samples at tt_1v80_27) swept every odd bin from 1 to 63, with the
worst SFDR of 52.16 dBc at bin 61, and drew 1,000 arrays: peak INL 0.0991 LSB
mean and 0.2566 LSB worst, peak DNL 0.0735 LSB mean and 0.1451 LSB worst.
The datasheet (doc/datasheet.md, section 7) plots both.

### 2.4 Logic

The logic bench, the reset test and the OpenROAD flow of the logic
(doc/logic.md) gave the figures below in the same CI run. The logic is
unchanged since the CI run of 455a8a4, and so are its figures.

| Figure | Value | Limit |
|---|---|---|
| Logic bench mismatches, 1,036 codes | 0 | 0 |
| Unknown line bits after reset | 0 | 0 |
| Worst setup slack, four Liberty corners, 5 % derate (ns) | 0.195 | 0 or more |
| Worst hold slack, four Liberty corners, 5 % derate (ns) | 0.062 | 0 or more |
| Routing violations | 0 | 0 |
| Clock-to-output window at the 19 lines (ns) | 0.453 to 1.603 | - |
| Logic power at 400 MHz, activity 0.5, greatest corner (mW) | 1.84 | 2.0 (plan) |

The step bench runs at both ends of the clock-to-output window and settles
within 4 ps at both (1.140, 1.264 and 1.070 ns at the greatest delay).
The three planted faults (an open Miller capacitor, an MSB cell with its
outputs swapped, a stuck decoder line) were each caught by their rows in the
same CI run, and so was the array's (a unit drawn with the wrong width,
caught by LVS).

### 2.5 Corner crossings and CI time

The shortest bench of each block was run once at the three corners that the
ranges allow beyond the locked ones (fast and hot at low supply, slow and cold
with low resistors, fast and hot with high resistors), on e8968ea with the
redrawn array extracted. Every block works there and every row that those
benches feed holds, with the least stack margin of 59.9 mV at ff_1v62_85.
doc/crossings.md gives the figures of that run and of the earlier one on the
schematic. On 2e4c5ba (`make crossings`, extracted array) the same four benches
were run again at those three corners, and the step bench at every crossing of 1.62 V and 1.98 V with
-40 C and 85 C for each process: slow transistors at 1.62 V and 85 C are the
slowest, 1.380 ns against the 1.5 ns row, and every crossing holds it
(doc/crossings.md, sections 4 and 5).

The last clean-clone CI run, of 4fb6643 (`HOME=$(mktemp -d) bash .ci/run` in
a clean clone beside the shared folder, under `/usr/bin/time -v`, nothing
else on the machine), ran on a machine with `nproc` 8 and an Intel(R)
Xeon(R) Processor @ 2.00GHz with one 35.8 MiB L3 cache. It took 1,458 s
(24.3 minutes) of wall time and 7,678 s (128 core-minutes) of user and system
time, inside the aims of 30 minutes on 8 cores and 150 core-minutes, and
ended in SIGNOFF PASS for current_array, csdac and csdac_hot, exit 0. Every
bench's time-out held at least 4.1 times its longest run there (the model,
286 s against 20 minutes). Commit 4fb6643 holds the circuits of b059b55, and
every row and bench figure that this README takes from the run of b059b55
came out the same; the figures of section 2 name the run of b059b55, on a
machine with `nproc` 8 and an AMD EPYC processor with one 32 MiB L3 cache,
which took 860 s and 78 core-minutes, with every time-out at least 6.1 times
its longest run. The run of 0ed7935 on an Intel machine like that of
4fb6643, with the first drawn array, took 1,281 s and 127 core-minutes.
The runs of 455a8a4 and cfe294b took 2,142 s and 2,240 s and 224 and 239
core-minutes on that kind of machine, and a run of f205d89 on a slower one
4,522 s and 457 core-minutes, with five runs past their time-outs. doc/ci.md
gives the breakdown by bench and what changed. `signoff/pending` lists what is
still open.

## 3. Use

Two commands set up and run the design from a clone:

```
make sch     # leaf netlists, logic, stimuli and array layout, then the static and tone benches at tt_1v80_27
make test    # unit tests, signoff run on signoff/current_array.toml, signoff/csdac.toml and signoff/csdac_hot.toml, then the pending list
```

`signoff run` uses every core of the machine; `make test SIGNOFF_JOBS=N`
gives it N.

The longer runs are make targets that call `signoff sim`, and their results
are recorded in the README and in doc/, failures too.

| Target | Runs |
|---|---|
| `make corners` | every bench at the three locked corners |
| `make mc SAMPLES=30` | the static bench with SAMPLES fixed seeds at each locked corner (10 by default) |
| `make trim CORNER=ss_1v62_m40` | the trim search at one corner |
| `make transfer` | the full 256-code DC sweep against the twenty-state transfer at tt_1v80_27 |
| `make layout` | the array script, `signoff run` of current_array, its picture, then tone and step on the extracted array |
| `make crossings` | the shortest bench of each block at the corners that the ranges allow beyond the locked three, and the step bench at every crossing of supply and temperature (corners/crossings.toml, outside CI) |

The logic and its flow have targets of their own, listed below.

| Target | Runs |
|---|---|
| `make model` | the model bench at tt_1v80_27, then the model's SFDR at every odd bin and the INL and DNL of 1,000 mismatch draws (STATIC_RUNS names the static sample runs for the unit sigma) |
| `make logic` | the logic bench and reset test in Icarus around the real-number model |
| `make sta` | the OpenROAD flow of the logic, with its slack, routing violations, power and clock-to-output window (doc/logic.md) |
| `make flop_timing` | the cell flip-flop's setup and hold at the slow and fast corners, which the flow's output constraints use |

The datasheet's plots (doc/datasheet.md) are made by one script from the run
folders that `signoff run` and `make model` leave. It needs matplotlib, which
CI does not install:

```
python3 -m pip install matplotlib
python3 doc/plots.py build/signoff/csdac/spec --model build/model
```

The project needs `signoff`, the project's sign-off command, together with
ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, netgen, KLayout,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default
/opt/orfs/flow) and the sky130A PDK under `$PDK_ROOT`. The last line of `signoff run` is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`, which
`make test` prints.

## 4. Files

The sources are arranged as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cells: bias, cascode_bias, unit_source, unit_cascode, switch_pair and its four LSB sizes, cell_flop, switch_driver, clock_buffer |
| spice/ | levels above the leaves: current_array (the drawn array's LVS reference, written by layout/floorplan.py), cell_array (flip-flops and drivers), csdac (core and top), the logic's d_cosim view |
| rtl/ | synthesisable logic, its Icarus wrapper and the real-number model |
| flow/ | OpenROAD flow of the logic on sky130hd: configuration, constraints, report scripts |
| benches/ | ngspice testbenches, the shared trim search, the driver of the d_cosim benches, the model bench and the logic bench |
| measure/ | INL, DNL, spectrum and common-source wiring measurements |
| layout/ | floor plan of the current_array, its Magic script, its gradient figures from the drawn unit positions, and its picture |
| signoff/ | sign-off configurations of the macro, of its settling at slow transistors, 1.62 V and 85 C (csdac_hot), and of current_array, locked limits and the pending list |
| corners/ | the corner crossings beyond the locked corners, run outside CI |
| tests/ | unit tests of the measurements and planted faults |
| doc/ | datasheet with its plots and their script, design review, static method, model, logic, layout, transient settings, crossings, CI and design-failure notes |
