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

The drawn current array is shown below (130.00 um x 213.48 um). The unit sources and cascodes fill the 16 x 16 grid in the hierarchical switching order inside a ring of dummy units, and the nineteen switch pairs sit in one row along the output edge.

![Drawn current array](current_array.png)

## 2. Pins

The macro has the pins below. In ngspice the logic runs in d_cosim and draws no current from DVDD.

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.62 V to 1.98 V: bias, array, cell flip-flops, drivers and clock buffer |
| DVDD, DVSS | supply | logic supply for the sky130_fd_sc_hd cells, same range |
| CLK | input | 400 MHz sample clock, whose rising edge the logic and the cells act on |
| RST_N | input | asynchronous reset of the input register, released synchronously, which returns the output to code 128 (zero differential) |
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
| CI | clean-clone CI run (`signoff run` on both configurations, empty HOME, 8 cores) | 455a8a4 | extracted |
| MC | `make mc SAMPLES=30`, static bench, 30 fixed seeds at each corner | 404ba22, benches of b7a97e6 | extracted |
| Schematic tone | `signoff sim --schematic`, tone bench, three corners (KLU, trim search before its last change) | 4d24865 | schematic |
| Schematic step | `signoff sim --schematic`, step bench, three corners | 56f28f4 | schematic |
| Schematic crossing | `signoff sim --schematic`, crossing bench, tt_1v80_27 (KLU) and ss_1v62_m40, ff_1v98_85 | e1c9d3f, c11021c | schematic |
| Ideal | measure/spectrum.py on the tone bench's 128 codes, each held for one clock period (tests/test_ideal_tone.py) | this revision | none |
| MODEL | `make model`: the model bench at tt_1v80_27, every odd bin from 1 to 63, 1,000 mismatch draws with the unit sigma of the CI run's static samples at tt_1v80_27 | 455a8a4 | extracted |

### 3.2 Dynamic and DC figures

The table gives the figures of the whole macro at each corner. The ideal column is an ideal zero-order-hold DAC fed the same 128 codes and read by the same measurement, so it gives the part of SFDR and ENOB that the 8-bit codes themselves set.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Ideal | Limit | Bench |
|---|---|---|---|---|---|---|---|---|---|
| SFDR, bin 13 of 128 (dBc) | 58.32 | 58.05 | 58.09 | 58.39 | 58.30 | 58.01 | 58.23 | min 48 | tone |
| ENOB, bin 13 (bit) | 8.003 | 7.957 | 7.987 | 7.978 | 8.005 | 7.940 | 8.011 | min 7 | tone |
| Full scale after trim (mA) | 2.0093 | 2.0120 | 2.0104 | 1.9900 | 2.0124 | 1.9854 | - | 1.96 to 2.04 | static, tone |
| MSB crossing above switch turn-on (mV) | 276.3 | 265.6 | 252.5 | 239.7 | 293.8 | 279.6 | - | min 50 | crossing |
| Least LSB crossing above its turn-on (mV) | 266.9 | 259.7 | 259.9 | 250.7 | 261.6 | 250.5 | - | min 50 | crossing |
| Common-source dip (mV) | 21.8 | 5.8 | 15.3 | 4.1 | 28.5 | 7.7 | - | - | crossing |
| Least stack margin (mV) | 105.5 | 105.7 | 120.3 | 123.8 | 95.4 | 98.7 | - | - | crossing |

The schematic columns come from the schematic tone and crossing runs, and the extracted columns from the CI run. The schematic tone ran the logic at a clock-to-output delay of 1.746 ns, the Liberty estimate that the flow's window replaced, and the CI run at the flow's 1.603 ns. Settling is given in section 4 and power in section 6.

The output spectrum of the CI run at tt_1v80_27 is plotted below, with the ideal zero-order hold of the same codes marked on each bin. Every spur of the transistor circuit above -70 dBc lies within 2.2 dB of the ideal hold's spur in the same bin, and the largest (bin 33) is the ideal hold's largest too.

![Bin-13 output spectrum, CI run of 455a8a4, extracted array, tt_1v80_27](spectrum.png)

The bias loop holds no part of the array, and its figures from the CI run are given below.

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | Limit | Bench |
|---|---|---|---|---|---|
| Loop phase margin (deg) | 93.04 | 95.93 | 91.15 | min 60 | loop |
| Start-up to 1 % of full scale after a 1 us supply ramp (us) | 1.501 | 1.501 | 1.384 | max 5 | startup |

### 3.3 Static linearity

INL and DNL are endpoint figures of the differential output current after offset and gain removal, after trim. The static bench reads the twenty cell states (every cell off, then each cell alone) in one continued DC sweep and builds the 256 codes from them. Without mismatch the CI run reads the figures below.

| Figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | Limit |
|---|---|---|---|---|
| INL, no mismatch (LSB) | 0.0006 | 0.0016 | 0.0006 | max 0.5 |
| DNL, no mismatch (LSB) | 0.0006 | 0.0014 | 0.0006 | max 0.3 |

With mismatch the CI run draws 10 fixed seeds at each corner. Every run finished, and the table gives the worst figures of each corner.

| Corner | Samples finished | Cut | Worst INL (LSB) | Worst DNL (LSB) |
|---|---|---|---|---|
| tt_1v80_27 | 10 of 10 | none | 0.1490 | 0.0898 |
| ss_1v62_m40 | 10 of 10 | none | 0.1787 | 0.1084 |
| ff_1v98_85 | 10 of 10 | none | 0.1334 | 0.0785 |

The MC run, made before the restart fix of the static bench with a 10-minute time-out, finished 86 of its 90 sample runs. Its statistics over the finished runs are given below, and every finished run lies inside the 0.5 LSB INL and 0.3 LSB DNL limits. The 0.25 LSB INL stretch row is met by every run of the CI run and every finished run of the MC run.

| Corner | Finished | Cut | INL mean (LSB) | INL sigma | INL worst | DNL mean (LSB) | DNL sigma | DNL worst |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 28 | 2 | 0.1049 | 0.0307 | 0.1834 | 0.0726 | 0.0177 | 0.1159 |
| ss_1v62_m40 | 28 | 2 | 0.1226 | 0.0363 | 0.2167 | 0.0867 | 0.0215 | 0.1372 |
| ff_1v98_85 | 30 | 0 | 0.0919 | 0.0272 | 0.1630 | 0.0645 | 0.0156 | 0.1032 |

The transfer bench, which compares a full 256-code sweep with the transfer built from the twenty states at tt_1v80_27, was cut at its 10-minute time-out in the CI run. Run whole by `make transfer` on 455a8a4 (1,374 s), it found the two transfers within 0.0000 LSB of each other, against the 0.02 LSB row, with 0.0006 LSB INL and DNL both ways.

The plot below gives INL and DNL against code for the nominal run at tt_1v80_27 and for the sample with the largest INL of the CI run (ss_1v62_m40, sample 5). The steps of the INL at every sixteenth code are the MSB cells' errors.

![INL and DNL against code, CI run of 455a8a4, extracted array](linearity.png)

### 3.4 Drawn current array

The figures of the drawn array alone come from the CI run of the current array's own configuration (SIGNOFF PASS) and from the layout script.

| Figure | Value | Limit or budget |
|---|---|---|
| Unit current sigma/mean, 30 seeds, tt / ss / ff | 0.556 % / 0.665 % / 0.498 % | max 1 % |
| DRC and LVS | no error, 686 devices and 43 ports match | clean |
| Size | 130.00 um x 213.48 um | - |
| Worst AVSS drop at 2 mA | 0.154 mV | budget 0.2 mV |
| Output wiring capacitance, IOUTP / IOUTN at tt | 46.0 fF / 138.0 fF | budget 0.3 pF |

## 4. Timing

A code sampled at rising edge k of CLK reaches the output after rising edge k + 2. The logic launches it from its output register at edge k + 1, and the cell flip-flops capture it at edge k + 2, so the path from the logic to the cells has a whole clock period. Settling is measured from the rising edge of CLK at the macro pin, crossing half of AVDD, to the last time the differential output leaves a band of 0.5 LSB about its final value. The table gives the timing figures at each corner.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit or budget | Bench |
|---|---|---|---|---|---|---|---|---|
| Full-scale step settled to 0.5 LSB (ns) | 1.023 | 1.150 | 1.204 | 1.341 | 0.947 | 1.071 | max 1.5 | step |
| CLK pin to switch crossing (ns) | 0.346 | 0.349 | 0.504 | 0.508 | 0.276 | 0.279 | budget 0.6 | crossing |
| Clock buffer delay (ns) | - | 0.099 | - | 0.130 | - | 0.086 | - | crossing |
| Switch gate fall time (ns) | - | 0.058 | - | 0.066 | - | 0.052 | budget 0.1 at ss | crossing |
| Output move before the capturing edge (LSB) | - | 0.024 | - | 0.022 | - | 0.026 | 0.5 (bench check) | step |

The schematic columns come from the schematic step and crossing runs, and the extracted columns from the CI run. The step bench runs each step at the least and at the greatest clock-to-output delay of the logic (0.453 ns and 1.603 ns from CLK, the window that the flow reports, section 4.1), and the settling at the two delays differs by 3 ps or less at every corner. The last row is the largest move of the output between the edge before the capturing edge and the capturing edge, which shows that no code races through the cell flip-flops.

The full-scale steps of the CI run at tt_1v80_27 are plotted below at both logic delays, as the differential output and as its error in LSB. The grey band is 0.5 LSB and the dashed line the 1.5 ns limit. The two logic delays give curves that lie on top of each other. Before the transition the output moves about 20 mV against the step while the switch gates swing.

![Full-scale step from the CLK edge, CI run of 455a8a4, extracted array, tt_1v80_27](step.png)

### 4.1 Logic timing at the pins

The logic is synthesised, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (flow/, doc/logic.md) and timed at four Liberty corners (ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95) with a 5 % derate. Its nineteen output lines are constrained against the cell flip-flops, whose clock the analog clock buffer delays from the CLK pin, and its inputs against a stated external delay. The constraints are given below.

| Constraint | Value | Source |
|---|---|---|
| CLK period | 2.5 ns | 400 MS/s |
| Cell flip-flop clock latency from the CLK pin | 0.086 ns early, 0.130 ns late | clock buffer delay of the crossing bench, ff_1v98_85 and ss_1v62_m40 |
| Cell flip-flop setup | 0.231 ns (ss_1v62_m40), 0.110 ns (ff_1v98_85) | benches/flop_timing.sp, `make flop_timing` |
| Cell flip-flop hold | -0.083 ns (ss_1v62_m40), -0.054 ns (ff_1v98_85) | benches/flop_timing.sp, `make flop_timing` |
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
| Quantisation of the trimmed full scale | 0.67 % or less |

The range covers the res_high_po corners (-14.8 % and +13.8 %), the resistor's temperature coefficients, its unscaled contact heads and the poly width that follows the transistor corner. The trim search reads the full scale at code 15, predicts the code nearest 2.00 mA from the linear trim, and reads neighbouring codes until two of them bracket 2.00 mA. It picks the code whose full scale lies nearest 2.00 mA. The CI run found the codes below, with the same figures in the static, tone, step and crossing benches.

| Corner | Full scale at code 15 (mA) | Code found | Full scale after trim (mA) | Codes over the samples | Full scale over all runs (mA) |
|---|---|---|---|---|---|
| tt_1v80_27 | 2.0120 | 15 | 2.0120 | 13 to 17 | 1.9843 to 2.0120 |
| ss_1v62_m40 | 1.8005 | 23 | 1.9900 | 22 to 26 | 1.9878 to 2.0093 |
| ff_1v98_85 | 2.2765 | 5 | 1.9854 | 4 to 7 | 1.9854 to 2.0100 |

The schematic tone run found codes 15, 24 and 6. The search reads only two or three codes at each corner, so the plot below gives the readings of the CI run's tone bench (dots, the chosen code circled) with a line of (60 + code) / 75 through the reading at code 15. The lines are the trim law, not readings.

![Full scale against trim code, CI run of 455a8a4, extracted array](trim.png)

## 6. Power

The power row counts the transistor circuit alone, because the logic in d_cosim draws no current. It is the average AVDD current over the 320 ns of the tone, which includes the current that the outputs draw through their loads, times AVDD. The logic's power from the flow's power report is stated beside it.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit | Bench |
|---|---|---|---|---|---|---|---|---|
| Transistor power with the bin-13 tone (mW) | 4.989 | 5.001 | 4.326 | 4.296 | 5.779 | 5.726 | max 11 at tt | tone |

The schematic columns come from the schematic tone run and the extracted columns from the CI run. The budget at tt_1v80_27 is 5.2 mW, made of 3.6 mW for the full-scale current, 0.54 mW for the bias loop and cascode bias, and 1.0 mW for the clock buffer, flip-flops and drivers.

The logic's power is the flow's own report on the routed netlist with extracted parasitics, at 400 MHz, with every data input toggling on half of the clock periods (activity 0.5, duty 0.5) and RST_N held high. It is drawn from DVDD and is not part of the power row.

| Figure | slow, cold | slow, hot | fast, cold | fast, hot | Budget | Run |
|---|---|---|---|---|---|---|
| Logic power at 400 MHz (mW) | 1.17 | 1.20 | 1.74 | 1.84 | 2.0 (plan) | CI |

The transistor power at tt_1v80_27 and the logic's greatest figure add up to about 6.8 mW for the macro.

## 7. Real-number model

The real-number SystemVerilog model (rtl/csdac_model.sv, doc/model.md) is for the chip's own simulations and for records too long for transistors. It holds the macro's own logic and nineteen cells, each with its own current into each output, its output conductance, its switching delay from the clock edge, its glitch charge at each transition and the AVSS drop under its units, and it integrates each output's load. The model bench takes every parameter from block runs at the same corner on the extracted array (the static bench's DC method, the crossing bench and the step bench), then runs the tone bench's 128 codes at bins 13 and 61 and reads them with the tone bench's spectrum code. The table gives its figures beside those of the transistor tone.

| Figure | tt model | tt extracted | ss model | ss extracted | ff model | ff extracted | Ideal | Limit |
|---|---|---|---|---|---|---|---|---|
| SFDR, bin 13 (dBc) | 58.31 | 58.05 | 58.36 | 58.39 | 58.31 | 58.01 | 58.23 | min 48 (model, tt) |
| ENOB, bin 13 (bit) | 8.010 | 7.957 | 8.004 | 7.978 | 8.001 | 7.940 | 8.011 | - |
| SFDR, bin 61 (dBc) | 54.17 | - | 52.36 | - | 52.50 | - | - | min 50 (stretch) |
| Output time constant, IOUTP (ps) | 117.9 | - | 120.1 | - | 116.9 | - | - | - |
| CLK pin to crossing, MSB cell (ps) | 348.4 | 349 | 507.8 | 508 | 278.2 | 279 | - | - |

The model's bin-13 SFDR lies 0.26 dB above the transistor tone at tt_1v80_27 (model_agreement_db, against the 3 dB goal), 0.03 dB below it at ss_1v62_m40 and 0.30 dB above it at ff_1v98_85. The model and transistor columns come from the same CI run.

The model's SFDR over every odd bin from 1 to 63 and the INL and DNL of 1,000 mismatch draws of its cell currents come from `make model` (run MODEL). SFDR stays between 56.9 dBc and 59.9 dBc up to bin 31 and falls to 54.2 dBc at bin 61, the worst bin, where the hold's sinc response lowers the tone.

![Model SFDR against output frequency, make model, tt_1v80_27](model_sfdr.png)

The mismatch draws vary each unit current by the unit sigma of the CI run's ten static samples at tt_1v80_27 (0.646 %). Their peak INL and DNL are given below.

| Figure | Mean | Sigma | Worst of 1,000 | Limit |
|---|---|---|---|---|
| INL (LSB) | 0.0897 | 0.0268 | 0.2323 | max 0.5 |
| DNL (LSB) | 0.0665 | 0.0186 | 0.1313 | max 0.3 |

![Peak INL and DNL of 1,000 mismatch draws of the model, tt_1v80_27](model_mismatch.png)

## 8. Changes from the 40 nm design

csdac takes its architecture from the 8-bit, 12 GS/s current-steering DAC in a 40 nm, 1.1 V process described in "Design of 8 bit Current Steering RF DAC for Direct Digital Synthesis in CMOS Technology" (T.-W. Hong, master's thesis, Dongguk University, 2023, sections 6.2.2 and 6.4). The segmentation, the unit cells with their cascodes, the hierarchical switching order with dummies, and the high crossing point are kept. The changes and their reasons are given below.

| Item | 40 nm design | csdac | Reason |
|---|---|---|---|
| Supply | 1.1 V | 1.62 V to 1.98 V | the 1.8 V devices of SKY130 |
| Devices | deep-n-well devices in the analog cells | nfet_01v8 in the sources (W = 4 um, L = 4 um) and cascodes, nfet_01v8_lvt in the switches | The unit source is sized by the Pelgrom area equation for 0.8 % sigma, below the 1 % row. Without the deep n-well the switch threshold carries the body effect, which costs the stack about 0.2 V at ss_1v62_m40, so the switches take the low-threshold device. |
| Full scale | 1 mA, 50 mV swing per side | 2.00 mA, 100 mV swing per side into 50 ohm | the specification's full scale |
| Sample rate | 12 GS/s | 400 MS/s | The specification's rate. The logic runs at the full rate, so the 4-to-1 data interleaving and the pattern memory are left out. |
| Retiming | high-crossing flip-flops after 2-to-1 multiplexer stages | logic output register, then a rising-edge master-slave flip-flop and a switch driver in every cell, with a latency of two cycles | A cell latch transparent while CLK is low would leave the logic half a period, which the slow Liberty cannot meet. The flip-flop gives the logic a whole period. |
| Crossing | switch turn-on fitted to the data crossing point | driver delays the falling edge of SWP and SWN, which cross 239.7 mV or more above the switch turn-on in every cell at every corner | Kept as the design's technique. The common-source dip stays under 8 mV on the extracted array. |
| Full-scale trim | none described | TRIM[4:0], (60 + code) / 75, 0.80 to 1.21 in steps of 1.33 % | The unit current is set by VREF across res_high_po, whose corners and temperature coefficients need 0.82 to 1.19 of the nominal current. |
