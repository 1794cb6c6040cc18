# csdac datasheet

csdac is an 8-bit, 400 MS/s current-steering DAC macro on SKY130 for the direct-digital-synthesis transmit path of a radio chip. It steers 2.00 mA full scale into 50 ohm and 2 pF per side to AVDD, from 1.62 V to 1.98 V and from -40 C to 85 C. The converter is segmented 4+4. Fifteen unary MSB cells of sixteen unit sources and four binary LSB cells of 8, 4, 2 and 1 units share one 16 x 16 array, so there are 255 unit sources and nineteen switch pairs. Each switch pair has its own retiming flip-flop and a switch driver that crosses its complementary gates high, above the switch turn-on voltage, so both switches conduct through every transition and the common source node of the cell barely moves.

The plots in this datasheet are generated files. doc/plots.py writes them from the sign-off run folders named in their captions (section 3.1 gives the runs), and layout/render.py writes the picture of the drawn array.

## 1. Description

A code on D[7:0] is registered by the logic, split into a 4-to-15 thermometer code for the MSB cells and four delay-matched LSB lines, and launched from the logic's output register on the rising edge of CLK. Each cell flip-flop captures its line on the next rising edge, and its switch driver steers the cell current to IOUTP or IOUTN. The bias loop forces VREF across a res_high_po resistor, and its mirror, scaled by TRIM[4:0], sets the gate voltage VBN of every unit source. A wide-swing cascode bias sets VBC.

The block diagram below shows the signal path.

```
  D[7:0] ---> logic: input register -> 4-to-15 decoder | LSB delay match -> output register
                                                          | 19 data lines
  CLK -----> clock buffer --------------> 19 x cell flip-flop + switch driver (rising edge)
                                                          | SWP/SWN, crossing held high
  VREF ----> bias loop (op-amp, res_high_po, TRIM[4:0]) --VBN--> current array --> IOUTP, IOUTN
                     \--> cascode bias ------------------VBC--/   (15 x 16 + 8/4/2/1 units, dummy ring, 19 switch pairs)
```

The transfer is IOUTP = code x ILSB and IOUTN = (255 - code) x ILSB, with ILSB = 2.00 mA / 255 = 7.843 uA at the nominal full scale.

The drawn current array is shown below (130.00 um x 226.88 um). The unit sources and cascodes fill a 16 x 16 grid, arranged as 8 x 8 groups of 2 x 2 units, inside a ring of dummy units. Each MSB cell takes four groups at mirrored positions about the grid centre (an orbit), so a linear gradient cancels within the cell, and the four LSB cells share one orbit. The thermometer code steps through the orbits in the mirrored-orbit order (current_array drawn layout, section 1). Every MSB common-source net runs on metal3 tracks of equal length between AVSS shields, AVSS has metal4 straps across the full width of the block, a tap ring surrounds the block and every pin lies on its edge. The nineteen switch pairs sit in one row along the output edge. The MSB switch pair is nfet_01v8_lvt with W = 2.25 um and L = 0.15 um, and the LSB pairs are scaled to their currents.

![Drawn current array](current_array.png)

## 2. Pins

The macro has the pins below. In ngspice the logic runs in d_cosim and draws no current from DVDD.

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.62 V to 1.98 V: bias, array, cell flip-flops, drivers and clock buffer |
| DVDD, DVSS | supply | logic supply for the sky130_fd_sc_hd cells, same range |
| CLK | input | 400 MHz sample clock, whose rising edge the logic and the cells act on |
| RST_N | input | asynchronous reset of the input register, released synchronously, which returns the output to code 128 (IOUTP one ILSB above IOUTN) |
| D[7:0] | input | unsigned code, sampled on the rising edge of CLK |
| TRIM[4:0] | input | static full-scale trim code (section 5) |
| VREF | input | reference voltage, 0.40 V nominal, from a source of 10 kohm or less |
| IOUTP, IOUTN | output | differential current outputs, each loaded by 50 ohm and 2 pF to AVDD |

## 3. Electrical characteristics

### 3.1 Conditions and runs

Every figure holds with each output loaded by 50 ohm and 2 pF to AVDD, VREF at 0.40 V through 10 kohm, CLK at 400 MHz with 50 ps edges through 50 ohm, and the trim code found by the trim search at the same corner. The locked corners are given below.

| Corner | Process | AVDD, DVDD (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| tt_1v80_27 | tt | 1.80 | 27 | typical |
| ss_1v62_m40 | ss | 1.62 | -40 | high |
| ff_1v98_85 | ff | 1.98 | 85 | low |

A limit is the specification's, and a budget is the architecture's (Architecture, sections 3 and 5). The figures come from the runs below. In an extracted column the current array is its capacitance-only extraction and every other block its schematic with estimated wire loads. In a schematic column the current array is its SPICE netlist without wire loads. The circuit is the same in all of them.

| Run | Command | Commit | Current array |
|---|---|---|---|
| CI | clean-clone CI run (`.ci/run`: `signoff run` on signoff/current_array.toml, signoff/csdac.toml and signoff/csdac_hot.toml, empty HOME, 8 cores, SIGNOFF PASS on all three) | b059b55 | extracted |
| MC | `make mc SAMPLES=30`, static bench, 30 fixed seeds at each corner | e8968ea | extracted |
| Schematic | `signoff sim --schematic`, tone, step and crossing benches, three corners | 2e4c5ba | schematic |
| Outcap | `signoff sim signoff/current_array.toml outcap`, three corners | e8968ea | extracted |
| Ideal | measure/spectrum.py on the tone bench's 128 codes, each held for one clock period (tests/test_ideal_tone.py) | this revision | none |
| MODEL | `make model`: the model bench at tt_1v80_27, every odd bin from 1 to 63, 1,000 mismatch draws with the unit sigma of the CI run's static samples at tt_1v80_27 | b059b55 | extracted |

Commit b059b55 holds the same circuits as 2e4c5ba and adds documents only, and the clean-clone CI runs of 241289e and 4fb6643, whose circuits are those of b059b55, gave every row figure that this datasheet takes from the CI run the same. The MC and Outcap runs are from e8968ea, whose circuits differ from those of b059b55 only in the two keepers of each switch driver (0.42 um then, 1.0 um now); they were not repeated. Both benches hold every switch gate at a rail, and the ten static samples a corner of the CI run give the same INL and DNL, to the fourth decimal, as the CI run of 127971d on the circuits of e8968ea.

### 3.2 Dynamic and DC figures

The table gives the figures of the whole macro at each corner. The ideal column is an ideal zero-order-hold DAC fed the same 128 codes and read by the same measurement, so it gives the part of SFDR and ENOB that the 8-bit codes themselves set.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Ideal | Limit | Bench |
|---|---|---|---|---|---|---|---|---|---|
| SFDR, bin 13 of 128 (dBc) | 58.41 | 58.16 | 57.95 | 58.38 | 58.27 | 58.08 | 58.23 | min 48 | tone |
| ENOB, bin 13 (bit) | 8.010 | 7.974 | 7.985 | 7.978 | 8.006 | 7.937 | 8.011 | min 7 | tone |
| Full scale after trim (mA) | 2.0095 | 2.0122 | 2.0107 | 1.9903 | 2.0126 | 1.9856 | - | 1.96 to 2.04 | static, tone |
| MSB crossing above switch turn-on (mV) | 210.9 | 201.1 | 185.4 | 175.0 | 235.9 | 224.0 | - | min 50 | crossing |
| Least LSB crossing above its turn-on (mV) | 209.3 | 199.2 | 192.3 | 181.0 | 205.8 | 194.1 | - | min 50 | crossing |
| Common-source dip (mV) | 32.6 | 6.0 | 25.3 | 5.3 | 41.5 | 7.9 | - | - | crossing |
| Least stack margin (mV) | 106.2 | 106.4 | 122.9 | 125.0 | 96.0 | 99.2 | - | - | crossing |

The schematic columns come from the Schematic run and the extracted columns from the CI run. Both ran the logic at the flow's clock-to-output delay of 1.603 ns. Settling is given in section 4 and power in section 6.

The output spectrum of the CI run at tt_1v80_27 is plotted below, with the ideal zero-order hold of the same codes marked on each bin. Every spur of the transistor circuit above -70 dBc lies within 1.7 dB of the ideal hold's spur in the same bin, and the largest (bin 33) is the ideal hold's largest too.

![Bin-13 output spectrum, CI run of b059b55, extracted array, tt_1v80_27](spectrum.png)

The bias loop holds no part of the array, and its figures from the CI run are given below.

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | Limit | Bench |
|---|---|---|---|---|---|
| Loop phase margin (deg) | 93.04 | 95.93 | 91.15 | min 60 | loop |
| Start-up to 1 % of full scale after a 1 us supply ramp (us) | 1.501 | 1.501 | 1.385 | max 5 | startup |

### 3.3 Static linearity

INL and DNL are endpoint figures of the differential output current after offset and gain removal, after trim. The static bench reads the twenty cell states (every cell off, then each cell alone) in one continued DC sweep and builds the 256 codes from them. Without mismatch the CI run reads the figures below.

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | Limit |
|---|---|---|---|---|
| INL, no mismatch (LSB) | 0.0006 | 0.0009 | 0.0006 | max 0.5 |
| DNL, no mismatch (LSB) | 0.0007 | 0.0009 | 0.0007 | max 0.3 |

With mismatch the CI run draws 10 fixed seeds at each corner. Every run finished, and the table gives the worst figures of each corner.

| Corner | Samples finished | Cut | Worst INL (LSB) | Worst DNL (LSB) |
|---|---|---|---|---|
| tt_1v80_27 | 10 of 10 | none | 0.1515 | 0.1270 |
| ss_1v62_m40 | 10 of 10 | none | 0.1799 | 0.1510 |
| ff_1v98_85 | 10 of 10 | none | 0.1349 | 0.1122 |

The MC run finished all of its 90 sample runs. Its statistics are given below (sigma is the sample standard deviation), and every run lies inside the 0.5 LSB INL and 0.3 LSB DNL limits. The 0.25 LSB INL stretch row is met by every sample run of the CI and MC runs, the largest being 0.2227 LSB (ss_1v62_m40, MC sample 19).

| Corner | Finished | Cut | INL mean (LSB) | INL sigma | INL worst | DNL mean (LSB) | DNL sigma | DNL worst |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 30 | 0 | 0.1074 | 0.0381 | 0.1874 | 0.0725 | 0.0178 | 0.1270 |
| ss_1v62_m40 | 30 | 0 | 0.1283 | 0.0456 | 0.2227 | 0.0865 | 0.0211 | 0.1510 |
| ff_1v98_85 | 30 | 0 | 0.0956 | 0.0339 | 0.1670 | 0.0644 | 0.0158 | 0.1122 |

The transfer bench sweeps code 0, code 255 and both sides of every MSB carry (32 codes) in the same run as the twenty states at tt_1v80_27, and compares the swept transfer with the one built from the states at those codes. In the CI run the two agree within 0.0000 LSB, against the 0.02 LSB row, and the transfer from the states has 0.0006 LSB INL and 0.0007 LSB DNL. The full 256-code sweep (`make transfer`) was not run on this circuit.

The plot below gives INL and DNL against code for the nominal run at tt_1v80_27 and for the sample with the largest INL of the CI run (ss_1v62_m40, sample 6). The steps of the INL at every sixteenth code are the MSB cells' errors.

![INL and DNL against code, CI run of b059b55, extracted array](linearity.png)

### 3.4 Drawn current array

The figures of the drawn array alone come from the CI run of the current array's own configuration (SIGNOFF PASS), from the Outcap run, and from the log of the layout script, which `make test` runs through `make gds`, in the CI run of b059b55.

| Figure | Value | Limit or budget |
|---|---|---|
| Unit current sigma/mean, 30 seeds, tt / ss / ff | 0.713 % / 0.854 % / 0.629 % | max 1 % |
| DRC, LVS and LEF | no violation, 686 devices and 43 ports match, LEF agrees with the layout | clean |
| Size | 130.00 um x 226.88 um | - |
| Endpoint INL, 1 % linear gradient, worst direction | 0.0033 LSB | max 0.02 LSB |
| INL and DNL, 1 % quadratic gradient from the centre | 0.0425 LSB and 0.0786 LSB | max 0.1 LSB |
| MSB common-source wiring, least to greatest | 120.3 fF to 125.3 fF (spread 4.17 %) | max 150 fF, spread max 10 % |
| Worst AVSS drop at 2 mA, typical / high-end resistances | 0.041 mV / 0.058 mV | budget 0.2 mV at high-end |
| Output wiring capacitance, IOUTP / IOUTN | 37.0 fF / 42.5 fF | - |
| Output capacitance at 100 MHz, codes 0, 128 and 255 | 252.7 fF at most (IOUTN, code 0, ff_1v98_85) | budget 0.3 pF |

## 4. Timing

A code sampled at rising edge k of CLK reaches the output after rising edge k + 2. The logic launches it from its output register at edge k + 1, and the cell flip-flops capture it at edge k + 2, so the path from the logic to the cells has a whole clock period. Settling is measured from the rising edge of CLK at the macro pin, crossing half of AVDD, to the last time the differential output leaves a band of 0.5 LSB of the differential output (7.84 uA, half of its 15.69 uA code step) about its final value. Each output alone, against half of its own LSB (3.92 uA), settles later, as the second row of the table gives. The table gives the timing figures at each corner.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit or budget | Bench |
|---|---|---|---|---|---|---|---|---|
| Full-scale step settled to 0.5 LSB (ns) | 0.996 | 1.140 | 1.146 | 1.264 | 0.928 | 1.070 | max 1.5 | step |
| Each output alone settled to half of its own LSB (ns) | 1.001 | 1.237 | 1.150 | 1.343 | 0.934 | 1.169 | - | step |
| CLK pin to switch crossing (ns) | 0.352 | 0.355 | 0.514 | 0.519 | 0.281 | 0.284 | budget 0.6 | crossing |
| Clock buffer delay (ns) | 0.099 | 0.099 | 0.130 | 0.130 | 0.086 | 0.086 | - | crossing |
| Switch gate fall time (ns) | 0.061 | 0.064 | 0.068 | 0.072 | 0.054 | 0.057 | budget 0.1 at ss | crossing |
| Output move before the capturing edge (LSB) | 0.019 | 0.030 | 0.019 | 0.028 | 0.027 | 0.032 | 0.5 (bench check) | step |

The schematic columns come from the Schematic run, and the extracted columns from the CI run. The step bench runs each step at the least and at the greatest clock-to-output delay of the logic (0.453 ns and 1.603 ns from CLK, the window that the flow reports, section 4.1), and the settling at the two delays differs by 4 ps or less at every corner (1 ps or less in the CI run). The last row is the largest move of the output between the edge before the capturing edge and the capturing edge, which shows that no code races through the cell flip-flops.

The extracted array settles 0.12 ns to 0.14 ns later than the schematic array. Its MSB common-source nets carry 120 fF to 125 fF of shielded wiring to AVSS, which moves with the common-source node in a full-scale step and couples to VBC, and the output that takes the current carries the tail. The switches have 1.5 times their first W/L, and in each switch driver a 1.0 um keeper holds the gate of the conducting switch at AVDD against the kick of the clocked edge, which would otherwise lift the common-source node (design-failure note "Full-scale step late at slow transistors, 1.62 V and 85 C").

The switches' drive is least at slow transistors, low supply and 85 C, a crossing of the specification's ranges that the locked corners do not hold. At ss_1v62_85 (ss, 1.62 V, 85 C, high resistors and capacitors) the CI run holds the extracted step to the same 1.5 ns limit (row settling_ss_1v62_85 of signoff/csdac_hot.toml): it settles in 1.380 ns, and each output alone in 1.571 ns. The step bench at every other crossing of supply and temperature with tt, ss and ff settles in 1.017 ns to 1.273 ns (`make crossings` on 2e4c5ba, doc/crossings.md, section 5).

The full-scale steps of the CI run at tt_1v80_27 are plotted below at both logic delays, as the differential output and as its error in LSB. The grey band is 0.5 LSB and the dashed line the 1.5 ns limit. The two logic delays give curves that lie on top of each other. Before the transition the output moves about 19 mV against the step while the switch gates swing.

![Full-scale step from the CLK edge, CI run of b059b55, extracted array, tt_1v80_27](step.png)

### 4.1 Logic timing at the pins

The logic is synthesised, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (flow/, doc/logic.md) and timed at four Liberty corners (ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95) with a 5 % derate. Its nineteen output lines are constrained against the cell flip-flops, whose clock the analog clock buffer delays from the CLK pin, and its inputs against a stated external delay. The constraints are given below.

| Constraint | Value | Source |
|---|---|---|
| CLK period | 2.5 ns | 400 MS/s |
| Cell flip-flop clock latency from the CLK pin | 0.086 ns early, 0.130 ns late | clock buffer delay of the crossing bench in the CI run, ff_1v98_85 and ss_1v62_m40 |
| Cell flip-flop setup | 0.231 ns (ss_1v62_m40), 0.110 ns (ff_1v98_85) | benches/flop_timing.sp, `make flop_timing` on 127971d |
| Cell flip-flop hold | -0.083 ns (ss_1v62_m40), -0.054 ns (ff_1v98_85) | benches/flop_timing.sp, `make flop_timing` on 127971d |
| Output load of each line | 20 fF | route and cell flip-flop input |
| Input delay of D[7:0] and RST_N | 1.0 ns max, 0.2 ns min | stated external source |

The flow's results are given below. The clock-to-output window is the least arrival at the nineteen output ports over the fast corners and the greatest over the slow ones, from the CLK pin, with the clock tree and the derate. The d_cosim view of the logic (spice/logic_cosim.spice) uses its two ends, and the step bench runs at both.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Worst setup slack, four corners (ns) | 0.195 (slow, cold, D to the input register) | 0 or more | CI |
| Worst hold slack, four corners (ns) | 0.062 (slow, cold, RST_N removal) | 0 or more | CI |
| Routing violations | 0 | 0 | CI |
| Least clock-to-output at the lines (ns) | 0.453 (ff_n40C_1v95) | - | CI |
| Greatest clock-to-output at the lines (ns) | 1.603 (ss_n40C_1v60) | - | CI |
| Logic bench mismatches, 1,036 codes | 0 | 0 | CI |
| Unknown line bits after reset | 0 | 0 | CI |

## 5. Full-scale trim

TRIM[4:0] scales the mirror ratio of the bias loop, and with it the full scale, by (60 + code) / 75. The trim pins are static. The range of the trim is given below.

| Figure | Value |
|---|---|
| Codes | 0 to 31 |
| Full-scale factor | (60 + code) / 75, 0.800 to 1.213 |
| Step | 1.33 % of nominal |
| Nominal code | 15 |
| Quantisation of the trimmed full scale | half a step: 0.67 % with 2.00 mA at code 15, 0.76 % at ff_1v98_85 |

The range covers the res_high_po corners (-14.8 % and +13.8 %), the resistor's temperature coefficients, its unscaled contact heads and the poly width that follows the transistor corner. The trim search reads the full scale of every code in one continued DC analysis, with every data line high, and picks the code whose full scale lies nearest 2.00 mA. A reading with a wrong cell state or a switch gate between 10 % and 90 % of AVDD is rejected and read once more. The CI run found the codes below, with the same figures in the static, tone, step and crossing benches.

| Corner | Full scale at code 15 (mA) | Code found | Full scale after trim (mA) | Codes over the samples | Full scale over all runs (mA) |
|---|---|---|---|---|---|
| tt_1v80_27 | 2.0122 | 15 | 2.0122 | 13 to 17 | 1.9858 to 2.0122 |
| ss_1v62_m40 | 1.8007 | 23 | 1.9903 | 22 to 26 | 1.9890 to 2.0103 |
| ff_1v98_85 | 2.2768 | 5 | 1.9856 | 4 to 7 | 1.9853 to 2.0100 |

The Schematic run found codes 15, 24 and 6. The plot below gives all 32 readings of the CI run's tone bench at each corner (dots, the chosen code circled) with a line of (60 + code) / 75 through the reading at code 15. The readings lie within 0.7 % of that line at tt_1v80_27 and ss_1v62_m40, and within 1.4 % at ff_1v98_85, where they fall below it towards code 31.

![Full scale against trim code, CI run of b059b55, extracted array](trim.png)

## 6. Power

The power row counts the transistor circuit alone, because the logic in d_cosim draws no current. It is the average AVDD current over the 320 ns of the tone, which includes the current that the outputs draw through their loads, times AVDD. The logic's power from the flow's power report is stated beside it.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit | Bench |
|---|---|---|---|---|---|---|---|---|
| Transistor power with the bin-13 tone (mW) | 4.998 | 5.009 | 4.333 | 4.304 | 5.787 | 5.738 | max 11 at tt | tone |

The schematic columns come from the Schematic run and the extracted columns from the CI run. The budget at tt_1v80_27 is 5.2 mW, made of 3.6 mW for the full-scale current, 0.54 mW for the bias loop and cascode bias, and 1.0 mW for the clock buffer, flip-flops and drivers.

The logic's power is the flow's own report on the routed netlist with extracted parasitics, at 400 MHz, with every data input toggling on half of the clock periods (activity 0.5, duty 0.5) and RST_N held high. It is drawn from DVDD and is not part of the power row.

| Figure | slow, cold | slow, hot | fast, cold | fast, hot | Budget | Run |
|---|---|---|---|---|---|---|
| Logic power at 400 MHz (mW) | 1.17 | 1.20 | 1.74 | 1.84 | 2.0 (plan) | CI |

The transistor power at tt_1v80_27 and the logic's greatest figure add up to about 6.8 mW for the macro.

## 7. Real-number model

The real-number SystemVerilog model (rtl/csdac_model.sv, doc/model.md) is for the chip's own simulations and for records too long for transistors. It holds the macro's own logic and nineteen cells, each with its own current into each output, its output conductance, its switching delay from the clock edge, its glitch charge at each transition and the AVSS drop under its units, and it integrates each output's load. The model bench takes every parameter from block runs at the same corner on the extracted array (the static bench's DC method, the crossing bench and the step bench), then runs the tone bench's 128 codes at bins 13 and 61 and reads them with the tone bench's spectrum code. The table gives its figures beside those of the transistor tone.

| Figure | tt model | tt extracted | ss model | ss extracted | ff model | ff extracted | Ideal | Limit |
|---|---|---|---|---|---|---|---|---|
| SFDR, bin 13 (dBc) | 58.31 | 58.16 | 58.37 | 58.38 | 58.31 | 58.08 | 58.23 | min 48 (model, tt) |
| ENOB, bin 13 (bit) | 7.993 | 7.974 | 8.004 | 7.978 | 7.987 | 7.937 | 8.011 | - |
| SFDR, bin 61 (dBc) | 52.16 | - | 54.18 | - | 51.34 | - | - | min 50 (stretch) |
| Output time constant, IOUTP (ps) | 113.1 | - | 104.8 | - | 114.4 | - | - | - |
| CLK pin to crossing, MSB cell (ps) | 355.1 | 355 | 518.2 | 519 | 283.5 | 284 | - | - |

The model's bin-13 SFDR lies 0.15 dB above the transistor tone at tt_1v80_27 (model_agreement_db, against the 3 dB goal), 0.01 dB below it at ss_1v62_m40 and 0.23 dB above it at ff_1v98_85. The model and transistor columns come from the same CI run. At ff_1v98_85 the model's bin-61 SFDR clears the 50 dBc stretch row by 1.34 dB. The glitch charge grows with the gate-drain capacitance of the switches, so this row bounds the switch size (design-failure note "Settling with shielded common-source nets"), and it moves with the driver's keepers too: with keepers of 1.5 um it fell to 49.53 dBc at ff_1v98_85 (design-failure note "Full-scale step late at slow transistors, 1.62 V and 85 C").

The model's SFDR over every odd bin from 1 to 63 and the INL and DNL of 1,000 mismatch draws of its cell currents come from `make model` (run MODEL). SFDR stays between 56.9 dBc and 59.8 dBc up to bin 31 and falls to 52.2 dBc at bin 61, the worst bin, where the hold's sinc response lowers the tone.

![Model SFDR against output frequency, make model on b059b55, tt_1v80_27](model_sfdr.png)

The mismatch draws vary each unit current by the unit sigma of the CI run's ten static samples at tt_1v80_27 (0.714 %). Their peak INL and DNL are given below.

| Figure | Mean | Sigma | Worst of 1,000 | Limit |
|---|---|---|---|---|
| INL (LSB) | 0.0991 | 0.0297 | 0.2566 | max 0.5 |
| DNL (LSB) | 0.0735 | 0.0206 | 0.1451 | max 0.3 |

![Peak INL and DNL of 1,000 mismatch draws of the model, make model on b059b55, tt_1v80_27](model_mismatch.png)

## 8. Changes from the 40 nm design

csdac takes its architecture from the 8-bit, 12 GS/s current-steering DAC in a 40 nm, 1.1 V process described in "Design of 8 bit Current Steering RF DAC for Direct Digital Synthesis in CMOS Technology" (T.-W. Hong, master's thesis, Dongguk University, 2023, sections 6.2.2 and 6.4). The segmentation, the unit cells with their cascodes, the dummy units and the high crossing point are kept. The changes and their reasons are given below.

| Item | 40 nm design | csdac | Reason |
|---|---|---|---|
| Supply | 1.1 V | 1.62 V to 1.98 V | the 1.8 V devices of SKY130 |
| Devices | deep-n-well devices in the analog cells | nfet_01v8 in the sources (W = 4 um, L = 4 um) and cascodes, nfet_01v8_lvt in the switches (MSB pair W = 2.25 um, L = 0.15 um) | The unit source is sized by the Pelgrom area equation for 0.8 % sigma, below the 1 % row. Without the deep n-well the switch threshold carries the body effect, which costs the stack about 0.2 V at ss_1v62_m40, so the switches take the low-threshold device. |
| Full scale | 1 mA, 50 mV swing per side | 2.00 mA, 100 mV swing per side into 50 ohm | the specification's full scale |
| Sample rate | 12 GS/s | 400 MS/s | The specification's rate. The logic runs at the full rate, so the 4-to-1 data interleaving and the pattern memory are left out. |
| Retiming | high-crossing flip-flops after 2-to-1 multiplexer stages | logic output register, then a rising-edge master-slave flip-flop and a switch driver in every cell, with a latency of two cycles | A cell latch transparent while CLK is low would leave the logic half a period, which the slow Liberty cannot meet. The flip-flop gives the logic a whole period. |
| Switching order | hierarchical switching order | mirrored-orbit order, each MSB cell four 2 x 2 groups mirrored about the grid centre | A linear gradient cancels inside every MSB cell, and the orbit order was searched for the least INL under a quadratic gradient. |
| Crossing | switch turn-on fitted to the data crossing point | driver delays the falling edge of SWP and SWN, which cross 171.7 mV or more above the switch turn-on in every cell at every corner on the extracted array | Kept as the design's technique. The common-source dip stays under 8 mV on the extracted array. |
| Full-scale trim | none described | TRIM[4:0], (60 + code) / 75, 0.80 to 1.21 in steps of 1.33 % | The unit current is set by VREF across res_high_po, whose corners and temperature coefficients need 0.82 to 1.19 of the nominal current. |
