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
  VREF --> bias (op-amp, res_high_po, TRIM[4:0]) --VBN--> cell_array --> IOUTP, IOUTN
                   \--> cascode_bias ----------------VBC--/   (15 x 16 units, 8/4/2/1 LSB units, dummy ring)
```

A code sampled at rising edge k reaches the output after rising edge k+2. The
full scale scales with the trim code as (60 + code) / 75, so code 15 is
nominal.

## 2. Results

Every figure below is from the schematic with estimated wire loads; nothing
is extracted yet. The locked rows come from the local `signoff run` of a clean
clone (`.ci/run` with an empty HOME on 2026-12-20, 1,811 s on 8 cores); the crossing figures, which no locked row reads, come from
`signoff sim signoff/csdac.toml crossing` at each corner, the trim figures
from `signoff sim signoff/csdac.toml trim`, and the transfer figures from
`signoff sim signoff/csdac.toml transfer --corner tt_1v80_27`.

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | Limit | Bench |
|---|---|---|---|---|---|
| ENOB, bin 13 (bit) | 7.978 | 7.987 | 7.983 | min 7 | tone |
| SFDR, bin 13 (dBc) | 58.18 | 58.16 | 58.06 | min 48 | tone |
| Power (mW) | 4.863 | - | - | max 11 | tone |
| Full-scale settling (ns) | 1.097 | 1.269 | 1.024 | max 1.5 | step |
| Full scale after trim (mA) | 1.9989 | 2.0005 | 2.0013 | 1.96 to 2.04 | trim (signoff sim) |
| Trim code | 15 | 24 | 6 | 0 to 31 | trim (signoff sim) |
| Full scale at code 15 (mA) | 1.9989 | 1.7897 | 2.2581 | - | trim (signoff sim) |
| Loop phase margin (deg) | 93.0 | 95.9 | 91.2 | min 60 | loop |
| Start-up to 1 % (us) | 1.501 | 1.501 | 1.316 | max 5 | startup |
| Crossing above switch turn-on (mV) | 276 | 253 | 295 | 50 or more (plan) | crossing |
| Common-source dip (mV) | 16.8 | 12.7 | 21.2 | - | crossing |
| Least stack margin (mV) | 93.9 | 111.4 | 83.3 | - | crossing |
| CLK pin to crossing (ns) | 0.341 | 0.498 | 0.271 | 0.6 or less (plan) | crossing |
| INL, no mismatch (LSB) | 0.0033 | - | - | max 0.5 | transfer |
| DNL, no mismatch (LSB) | 0.0037 | - | - | max 0.3 | transfer |

The INL, DNL and full-scale rows are open. The static bench's nested DC sweep
cannot carry the hand-off from master to slave in the cell flip-flops, so it
writes no transfer, and the full scale that its trim search finds is voided
with it. The transfer bench clocks the codes through in a transient instead,
but one run takes about 20 minutes. `signoff/pending` lists every open row
and every part not built yet.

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
| `make layout` | the array script, `signoff run` of current_array, its picture, then tone and step on the extracted array |
| `make crossings` | the shortest bench of each block at the corners that the ranges allow beyond the locked three (corners/crossings.toml, outside CI) |

`make model` and `make sta` stop with a message, because the real-number
model and the logic flow are not built yet.

The project needs `signoff`, the project's sign-off command, together with
ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, netgen, KLayout and
the sky130A PDK under `$PDK_ROOT`. The last line of `signoff run` is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`, which
`make test` prints.

## 4. Files

The sources are arranged as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cells: bias, cascode_bias, unit_source, unit_cascode, switch_pair and its four LSB sizes, cell_flop, switch_driver, clock_buffer |
| spice/ | levels above the leaves: current_array (the drawn array, written by its floor-plan script), cell_array (flip-flops and drivers), csdac (core and top), the logic's d_cosim view |
| rtl/ | synthesisable logic and its Icarus wrapper |
| benches/ | ngspice testbenches, the shared trim search and the driver of the d_cosim benches |
| measure/ | INL, DNL and spectrum measurements run after the benches |
| layout/ | Magic script of the drawn current_array and its picture |
| signoff/ | sign-off configurations of the macro and of current_array, locked limits and the pending list |
| corners/ | the corner crossings beyond the locked corners, run outside CI |
| tests/ | unit tests of the measurements and planted faults |
| doc/ | design review, static method, layout, transient settings, crossings, CI and design-failure notes |
