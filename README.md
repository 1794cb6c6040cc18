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

RESULTS_TABLE

## 3. Use

Two commands set up and run the design from a clone:

```
make sch     # leaf netlists from xschem, then the static and tone benches at tt_1v80_27
make test    # unit tests, signoff run signoff/csdac.toml, then the pending list
```

`make corners`, `make mc` and `make trim CORNER=ss_1v62_m40` run the benches
through `signoff sim` over corners, mismatch samples and the trim search.
`make model`, `make sta` and `make layout` stop with a message, because the
real-number model, the logic flow and the drawn array are not built yet.

The project needs `signoff`, the project's sign-off command, together with
ngspice 45 with d_cosim and Icarus Verilog, xschem and the sky130A PDK under
`$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list, `signoff/pending`, which `make test` prints.

## 4. Files

The sources are arranged as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cells: bias, cascode_bias, unit_source, unit_cascode, switch_pair, cell_flop, switch_driver, clock_buffer |
| spice/ | levels above the leaves: msb_cell, lsb_cell, cell_array (switching order and dummies), csdac (core and top), the logic's d_cosim view |
| rtl/ | synthesisable logic and its Icarus wrapper |
| benches/ | ngspice testbenches, the shared trim search and the driver of the d_cosim benches |
| measure/ | INL, DNL and spectrum measurements run after the benches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests of the measurements and planted faults |
| doc/ | design review and design notes |
