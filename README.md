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
signoff/csdac.toml` in the clean-clone CI run of 0ed7935 (`.ci/run` with an
empty HOME on 2026-12-21, 8 cores). The schematic columns come from
`signoff sim --schematic` of the tone, step and crossing benches, where the
array is its SPICE netlist without wire loads: tone over the three corners on
4d24865 (KLU, the trim search before its last change, logic delay 1.746 ns),
step over the three corners on 56f28f4, crossing at tt_1v80_27 on e1c9d3f
(KLU) and at ss_1v62_m40 and ff_1v98_85 on c11021c with the trim search of
5ce291f. The circuit is the same in all of them. Since the CI run of
455a8a4 the transient benches run KLU in place of Sparse (doc/trtol.md,
section 5) and the static decks read the trim codes in one analysis
(doc/static.md), and the crossing deck limits its step to 5 ps in place of
2 ps. Every figure below is as in that run except the tone at tt_1v80_27 and
ss_1v62_m40 (SFDR 58.05 and 58.39 dBc, ENOB 7.957 and 7.978 bit then) and
the crossing margins, which moved by 0.2 mV at most (265.6, 239.7 and
279.6 mV and 259.7, 250.7 and 250.5 mV then). The tone at ss_1v62_m40
carries about 0.05 bit of ENOB of scatter from the time steps through the
switching edges.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit | Bench |
|---|---|---|---|---|---|---|---|---|
| SFDR, bin 13 (dBc) | 58.32 | 58.04 | 58.09 | 58.37 | 58.30 | 58.01 | min 48 | tone |
| ENOB, bin 13 (bit) | 8.003 | 7.958 | 7.987 | 7.961 | 8.005 | 7.940 | min 7 | tone |
| Power, transistor circuit (mW) | 4.989 | 5.001 | 4.326 | 4.296 | 5.779 | 5.726 | max 11 at tt | tone |
| Full-scale settling (ns) | 1.023 | 1.150 | 1.204 | 1.341 | 0.947 | 1.071 | max 1.5 | step |
| Trim code | 15 | 15 | 24 | 23 | 6 | 5 | 0 to 31 | tone, static |
| Full scale after trim (mA) | 2.0093 | 2.0120 | 2.0104 | 1.9900 | 2.0124 | 1.9854 | 1.96 to 2.04 | tone, static |
| MSB crossing above switch turn-on (mV) | 276.3 | 265.5 | 252.5 | 239.8 | 293.8 | 279.4 | min 50 | crossing |
| Least LSB crossing above its turn-on (mV) | 266.9 | 259.9 | 259.9 | 250.6 | 261.6 | 250.6 | min 50 | crossing |
| Common-source dip (mV) | 21.8 | 5.8 | 15.3 | 4.1 | 28.5 | 7.7 | - | crossing |
| Least stack margin (mV) | 105.5 | 105.7 | 120.3 | 123.8 | 95.4 | 98.7 | - | crossing |
| CLK pin to crossing (ns) | 0.346 | 0.349 | 0.504 | 0.508 | 0.276 | 0.279 | 0.6 or less (plan) | crossing |

An ideal zero-order-hold DAC fed the same 128 codes gives 58.23 dBc and
8.011 bit on the same measure (tests/test_ideal_tone.py). The power row
counts the transistor circuit only, because the logic runs in d_cosim and
draws no current; the logic's own power from the flow is 1.84 mW at most
(section 2.4).

The bias loop holds no part of the array, and its figures from the same CI
run are given below.

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | Limit | Bench |
|---|---|---|---|---|---|
| Loop phase margin (deg) | 93.04 | 95.93 | 91.15 | min 60 | loop |
| Start-up to 1 % (us) | 1.501 | 1.501 | 1.384 | max 5 | startup |

### 2.1 Static linearity

The static bench sets each cell's slave latch in DC and sweeps the twenty cell
states in one continued DC sweep, then builds the 256 codes from them
(doc/static.md). The table gives the worst INL and DNL of every static run of
the clean-clone CI run of 0ed7935, on the extracted array. Every run finished
and every cell of every run was read at a rail. The CI run of 455a8a4, with
the static method before its last change, gave the same figures.

| Corner | Nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 INL / DNL (LSB) | 0.0006 / 0.0006 | 0.0655 / 0.0884 | 0.1061 / 0.0624 | 0.1011 / 0.0898 | 0.0945 / 0.0823 | 0.1490 / 0.0858 | 0.1132 / 0.0877 | 0.0758 / 0.0601 | 0.0924 / 0.0645 | 0.0563 / 0.0402 | 0.0841 / 0.0568 |
| ss_1v62_m40 INL / DNL (LSB) | 0.0016 / 0.0014 | 0.0765 / 0.1066 | 0.1264 / 0.0742 | 0.1229 / 0.1084 | 0.1111 / 0.0968 | 0.1787 / 0.1014 | 0.1364 / 0.1060 | 0.0899 / 0.0703 | 0.1109 / 0.0785 | 0.0670 / 0.0492 | 0.1009 / 0.0660 |
| ff_1v98_85 INL / DNL (LSB) | 0.0006 / 0.0006 | 0.0588 / 0.0785 | 0.0944 / 0.0556 | 0.0879 / 0.0784 | 0.0849 / 0.0734 | 0.1334 / 0.0772 | 0.1004 / 0.0778 | 0.0671 / 0.0533 | 0.0816 / 0.0565 | 0.0500 / 0.0357 | 0.0754 / 0.0512 |

All 33 runs lie well inside the 0.5 LSB INL and 0.3 LSB DNL rows and the
0.25 LSB INL stretch row (worst 0.1787 LSB INL and 0.1084 LSB DNL, both at
ss_1v62_m40). The 33 runs took 47 s to 119 s each in that run, against 65 s
to 594 s in the run of 455a8a4 (doc/ci.md). The full-scale row is met at every corner (2.0120, 1.9900 and 1.9854 mA nominal,
codes 15, 23 and 5), and every sample trimmed to between 1.9843 and
2.0110 mA.

The 30-seed run of `make mc SAMPLES=30` (one `signoff sim -j 8` of the static
bench over the three corners, started on 404ba22, whose benches are those of
b7a97e6, extracted array, 62 minutes on 8 cores) finished 86 of its 90
sample runs and all three nominal runs; four were cut at the 10-minute
time-out of that static method (tt_1v80_27 samples 1 and 26, ss_1v62_m40
samples 8 and 18). It was not run again after the restart fix. The
statistics are over the finished runs, and every one of them lies inside the
INL and DNL rows.

| Corner | Finished | Cut | INL mean (LSB) | INL sigma | INL worst | DNL mean (LSB) | DNL sigma | DNL worst |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 28 | 2 | 0.1049 | 0.0307 | 0.1834 | 0.0726 | 0.0177 | 0.1159 |
| ss_1v62_m40 | 28 | 2 | 0.1226 | 0.0363 | 0.2167 | 0.0867 | 0.0215 | 0.1372 |
| ff_1v98_85 | 30 | 0 | 0.0919 | 0.0272 | 0.1630 | 0.0645 | 0.0156 | 0.1032 |

The transfer bench sweeps the twenty states, codes 0 and 255 and both sides
of every MSB carry (32 codes) at tt_1v80_27. In the CI run of 0ed7935 the
swept codes and the sum of the twenty cell states differ by 0.0000 LSB (row
limit 0.02 LSB). `make transfer` on daa4e32, whose static benches are
those of 0ed7935, swept all 256 codes in 668 s: the swept transfer and the sum of the
states differ by 0.0000 LSB, and both give 0.0006 LSB INL and DNL.

### 2.2 Drawn array

The current_array figures below come from `signoff run
signoff/current_array.toml` in the same CI run (SIGNOFF PASS), and from the
layout script (doc/layout.md).

| Figure | Value | Limit |
|---|---|---|
| Unit sigma/mean, 30 seeds, tt / ss / ff | 0.556 % / 0.665 % / 0.498 % | max 1 % |
| DRC, LVS | no error, 686 devices and 43 ports match | clean |
| Size | 130.00 um x 213.48 um | - |
| Worst AVSS drop at 2 mA | 0.154 mV | 0.2 mV or less (plan) |
| Output wiring, IOUTP / IOUTN at tt | 46.0 fF / 138.0 fF | 0.3 pF or less (plan) |

### 2.3 Real-number model

The real-number model (doc/model.md) takes every cell parameter from block
runs at its corner on the extracted array. The model bench of the same CI
run gave the figures below beside the transistor tone.

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | Limit |
|---|---|---|---|---|
| Model SFDR, bin 13 (dBc) | 58.31 | 58.36 | 58.31 | min 48 at tt |
| Transistor SFDR, bin 13, extracted (dBc) | 58.04 | 58.37 | 58.01 | - |
| Model against transistors (dB) | 0.27 | -0.01 | 0.30 | max 3 at tt (goal) |
| Model ENOB, bin 13 (bit) | 8.010 | 8.005 | 8.001 | - |
| Model SFDR, bin 61 (dBc) | 54.17 | 52.38 | 52.51 | min 50 (stretch) |

`make model` on 455a8a4 (tt_1v80_27, unit sigma of 0.646 % from the CI run's
ten static samples at tt_1v80_27) swept every odd bin from 1 to 63, with the
worst SFDR of 54.17 dBc at bin 61, and drew 1,000 arrays: peak INL 0.0897 LSB
mean and 0.2323 LSB worst, peak DNL 0.0665 LSB mean and 0.1313 LSB worst.
The datasheet (doc/datasheet.md, section 7) plots both.

### 2.4 Logic

The logic bench, the reset test and the OpenROAD flow of the logic
(doc/logic.md) gave the figures below in the same CI run.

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
within 3 ps at both (1.150, 1.341 and 1.071 ns at the greatest delay).
The three planted faults (an open Miller capacitor, an MSB cell with its
outputs swapped, a stuck decoder line) were each caught by their rows in the
same CI run.

### 2.5 Corner crossings and CI time

The shortest bench of each block was run once at the three corners that the
ranges allow beyond the locked ones (fast and hot at low supply, slow and cold
with low resistors, fast and hot with high resistors). Every block works there
and every row that those benches feed holds, with the least stack margin of
58.6 mV at ff_1v62_85. doc/crossings.md gives the figures and their runs.

The last clean-clone CI run, of 0ed7935 (`.ci/run` in a clean clone beside
the shared folder, HOME empty, under `/usr/bin/time -v`, nothing else on the
machine), ran on a machine with `nproc` 8 and an Intel(R) Xeon(R) Processor
@ 2.00GHz. It took 1,281 s (21.4 minutes) of wall time and 7,623 s
(127 core-minutes) of user and system time, inside the aims of 30 minutes on
8 cores and 150 core-minutes, and ended in SIGNOFF PASS for current_array and
for csdac, exit 0. Every bench's time-out held at least 3.4 times its longest
run there. The same machine ran the benches before the crossing deck's step
limit in 1,287 s and 129 core-minutes (1368ffb), with `SIGNOFF_JOBS=6` in
1,544 s and 138 core-minutes, so sign-off uses every core, and once about
20 % slower in 1,527 s and 164 core-minutes (49029be). After that run the
crossing deck's step was limited to 5 ps, and after the run of 0ed7935 the
time-outs of the tone and the step were raised to 50 and 20 minutes, so that
they hold three times the longest runs of the slower run too. The runs of
455a8a4 and cfe294b took 2,142 s and 2,240 s and 224 and 239 core-minutes on
the same kind of machine, and a run of f205d89 on a slower one 4,522 s and
457 core-minutes, with five runs past their time-outs. doc/ci.md gives the
breakdown by bench and what changed. `signoff/pending` lists what is still
open.

## 3. Use

Two commands set up and run the design from a clone:

```
make sch     # leaf netlists, logic, stimuli and array layout, then the static and tone benches at tt_1v80_27
make test    # unit tests, signoff run on signoff/current_array.toml and signoff/csdac.toml, then the pending list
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
| `make crossings` | the shortest bench of each block at the corners that the ranges allow beyond the locked three (corners/crossings.toml, outside CI) |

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
| spice/ | levels above the leaves: current_array (the drawn array, written by its floor-plan script), cell_array (flip-flops and drivers), csdac (core and top), the logic's d_cosim view |
| rtl/ | synthesisable logic, its Icarus wrapper and the real-number model |
| flow/ | OpenROAD flow of the logic on sky130hd: configuration, constraints, report scripts |
| benches/ | ngspice testbenches, the shared trim search, the driver of the d_cosim benches, the model bench and the logic bench |
| measure/ | INL, DNL and spectrum measurements run after the benches |
| layout/ | Magic script of the drawn current_array and its picture |
| signoff/ | sign-off configurations of the macro and of current_array, locked limits and the pending list |
| corners/ | the corner crossings beyond the locked corners, run outside CI |
| tests/ | unit tests of the measurements and planted faults |
| doc/ | datasheet with its plots and their script, design review, static method, model, logic, layout, transient settings, crossings, CI and design-failure notes |
