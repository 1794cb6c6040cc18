# csdac

csdac is an 8-bit, 400 MS/s current-steering DAC macro on SKY130 for the
direct-digital-synthesis transmit path of a radio chip. It steers 2.00 mA full
scale into 50 ohm and 2 pF per side to AVDD, runs from 1.62 V to 1.98 V and
from -40 C to 85 C, and is segmented 4+4: fifteen unary MSB cells of sixteen
units each and four binary LSB cells of 8, 4, 2 and 1 units. Every cell has a
rising-edge flip-flop and a switch driver whose falling edge is delayed, so
that the complementary switch gates cross high, above the switch turn-on
voltage. Both switches then conduct through the transition and the common
source node of the cell barely moves.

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
signoff/csdac.toml` in the clean-clone CI run of b7a97e6 (`.ci/run` with an
empty HOME on 2026-12-21, 8 cores). The schematic columns come from
`signoff sim --schematic` of the tone, step and crossing benches, where the
array is its SPICE netlist without wire loads: tone over the three corners on
4d24865 (KLU, the trim search before its last change), step over the three
corners on 56f28f4, crossing at tt_1v80_27 on e1c9d3f (KLU) and at
ss_1v62_m40 and ff_1v98_85 on c11021c with the trim search of 5ce291f. The
circuit is the same in all of them. Against the CI run of 3ece896 the
extracted figures moved only at ss_1v62_m40, in the tone (57.90 to 58.06 dBc,
7.951 to 7.960 bit) and the least LSB crossing (250.7 to 250.8 mV). Those
decks changed only in the trim pins' sources, which now follow V(AVDD), and
each CI run draws and extracts the array anew; the cause of the difference
was not traced.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit | Bench |
|---|---|---|---|---|---|---|---|---|
| SFDR, bin 13 (dBc) | 58.32 | 57.98 | 58.09 | 58.06 | 58.30 | 56.74 | min 48 | tone |
| ENOB, bin 13 (bit) | 8.003 | 7.958 | 7.987 | 7.960 | 8.005 | 7.876 | min 7 | tone |
| Power (mW) | 4.989 | 4.999 | 4.326 | 4.295 | 5.779 | 5.726 | max 11 at tt | tone |
| Full-scale settling (ns) | 1.023 | 1.150 | 1.204 | 1.341 | 0.947 | 1.068 | max 1.5 | step |
| Trim code | 15 | 15 | 24 | 23 | 6 | 5 | 0 to 31 | tone, static |
| Full scale after trim (mA) | 2.0093 | 2.0120 | 2.0104 | 1.9900 | 2.0124 | 1.9854 | 1.96 to 2.04 | tone, static |
| MSB crossing above switch turn-on (mV) | 276.3 | 265.6 | 252.5 | 239.7 | 293.8 | 279.6 | min 50 | crossing |
| Least LSB crossing above its turn-on (mV) | 266.9 | 259.7 | 259.9 | 250.8 | 261.6 | 250.5 | min 50 | crossing |
| Common-source dip (mV) | 21.8 | 5.8 | 15.3 | 4.1 | 28.5 | 7.7 | - | crossing |
| Least stack margin (mV) | 105.5 | 105.7 | 120.3 | 123.8 | 95.4 | 98.7 | - | crossing |
| CLK pin to crossing (ns) | 0.346 | 0.349 | 0.504 | 0.508 | 0.276 | 0.279 | 0.6 or less (plan) | crossing |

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
the clean-clone CI run of b7a97e6, on the extracted array, with "cut" for a
run stopped at the 10-minute time-out. Every cell of every finished run was
read at a rail.

| Corner | Nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 INL / DNL (LSB) | 0.0006 / 0.0006 | cut | 0.1061 / 0.0624 | 0.1011 / 0.0898 | 0.0945 / 0.0823 | 0.1490 / 0.0858 | 0.1132 / 0.0877 | 0.0758 / 0.0601 | 0.0924 / 0.0645 | 0.0563 / 0.0402 | 0.0841 / 0.0568 |
| ss_1v62_m40 INL / DNL (LSB) | 0.0016 / 0.0014 | 0.0765 / 0.1066 | 0.1264 / 0.0742 | 0.1229 / 0.1084 | cut | 0.1787 / 0.1014 | 0.1364 / 0.1060 | 0.0899 / 0.0703 | cut | 0.0670 / 0.0492 | 0.1009 / 0.0660 |
| ff_1v98_85 INL / DNL (LSB) | 0.0006 / 0.0006 | 0.0588 / 0.0785 | 0.0944 / 0.0556 | 0.0879 / 0.0784 | 0.0849 / 0.0734 | 0.1334 / 0.0772 | 0.1004 / 0.0778 | 0.0671 / 0.0533 | 0.0817 / 0.0565 | 0.0500 / 0.0357 | 0.0754 / 0.0512 |

30 of the 33 runs finished, and each lies well inside the 0.5 LSB INL and
0.3 LSB DNL rows (worst 0.1787 LSB INL and 0.1084 LSB DNL, both at
ss_1v62_m40). The three cut runs restarted about 14 to 18 points of their sweep
from junction defaults (doc/failures/bench-static-restarts.md), so the inl
and dnl rows stay open. The full-scale row is met at every corner (2.0120,
1.9900 and 1.9854 mA nominal, codes 15, 23 and 5), and every sample that
finished trimmed to between 1.9843 and 2.0110 mA.

The 30-seed run of `make mc SAMPLES=30` (one `signoff sim -j 8` of the static
bench over the three corners, started on 404ba22, whose benches are those of
b7a97e6, extracted array, 62 minutes on 8 cores) finished 86 of its 90
sample runs and all three nominal runs; four were cut at the 10-minute
time-out (tt_1v80_27 samples 1 and 26, ss_1v62_m40 samples 8 and 18). The
statistics are over the finished runs, and every one of them lies inside the
INL and DNL rows.

| Corner | Finished | Cut | INL mean (LSB) | INL sigma | INL worst | DNL mean (LSB) | DNL sigma | DNL worst |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 28 | 2 | 0.1049 | 0.0307 | 0.1834 | 0.0726 | 0.0177 | 0.1159 |
| ss_1v62_m40 | 28 | 2 | 0.1226 | 0.0363 | 0.2167 | 0.0867 | 0.0215 | 0.1372 |
| ff_1v98_85 | 30 | 0 | 0.0919 | 0.0272 | 0.1630 | 0.0645 | 0.0156 | 0.1032 |

The earlier static method, which clocked the slaves in DC, resolved only 17
of the 90 sample runs of the same command on 9210afe (5-minute time-out).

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
runs at its corner. From `make model` on 67914a8 (extracted array, tt_1v80_27)
it gives 58.31 dBc and 8.010 bit at bin 13, 0.33 dB above the transistor tone
of the CI run of b7a97e6, and 54.17 dBc at bin 61, the worst odd bin.

### 2.4 Corner crossings and CI time

The shortest bench of each block was run once at the three corners that the
ranges allow beyond the locked ones (fast and hot at low supply, slow and cold
with low resistors, fast and hot with high resistors). Every block works there
and every row that those benches feed holds, with the least stack margin of
58.6 mV at ff_1v62_85. doc/crossings.md gives the figures and their runs.

The clean-clone CI run of b7a97e6 took 2,128 s (35.5 minutes) on 8 cores and
257 core-minutes (user and system time of `/usr/bin/time -v` around
`.ci/run`), above the aims of 30 minutes and 200 core-minutes; it ended in
SIGNOFF PASS for current_array and SIGNOFF OPEN for csdac, exit 0. The 33
static runs (1.3 to 10 minutes each, about 160 minutes of run time in all) and the three
tone runs of about 15 minutes each set the time. doc/ci.md gives the
breakdown. `signoff/pending` lists
every open row and every part not built yet.

## 3. Use

Two commands set up and run the design from a clone:

```
make sch     # leaf netlists, logic, stimuli and array layout, then the static and tone benches at tt_1v80_27
make test    # unit tests, signoff run on signoff/current_array.toml and signoff/csdac.toml, then the pending list
```

The longer runs are make targets that call `signoff sim`, and their results
are recorded in the README and in doc/, failures too.

| Target | Runs |
|---|---|
| `make corners` | every bench at the three locked corners |
| `make mc SAMPLES=30` | the static bench with SAMPLES fixed seeds at each locked corner (10 by default) |
| `make trim CORNER=ss_1v62_m40` | the trim search at one corner |
| `make transfer` | the full 256-code DC sweep against the twenty-state transfer at tt_1v80_27 |
| `make model` | the model bench at tt_1v80_27, then the model's SFDR at every odd bin and the INL and DNL of 1,000 mismatch draws (STATIC_RUNS names the static sample runs for the unit sigma) |
| `make layout` | the array script, `signoff run` of current_array, its picture, then tone and step on the extracted array |
| `make crossings` | the shortest bench of each block at the corners that the ranges allow beyond the locked three (corners/crossings.toml, outside CI) |

`make logic` runs the logic bench and reset test in Icarus around the
real-number model, and `make sta` runs the OpenROAD flow of the logic and
prints its slack, routing violations, power and clock-to-output window
(doc/logic.md). `make flop_timing` measures the cell flip-flop's setup and
hold at the slow and fast corners, which the flow's output constraints use.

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
| doc/ | design review, static method, layout, logic, transient settings, crossings, CI and design-failure notes |
