# Real-number model

The real-number model (rtl/csdac_model.sv) is the macro's own logic, csdac_logic, followed by nineteen current cells and the two output loads, in SystemVerilog reals for Icarus. Every cell parameter comes from transistor runs of the blocks at one corner, which the model bench (benches/model.py) makes and writes into a parameter file. The model then converts a tone in about a second, where the transistor tone bench takes about 15 minutes, so it serves the SFDR sweep over frequency, the mismatch statistics and the logic bench.

## 1. Ports

The module csdac_model has the ports below. The pin voltages are the real variables vout_p and vout_n inside the module.

| Port | Direction | Type | Function |
|---|---|---|---|
| CLK | input | wire | clock, cells capture on the rising edge |
| RST_N | input | wire | asynchronous reset of the logic, low active |
| D[7:0] | input | wire [7:0] | code, offset binary |
| TRIM[4:0] | input | wire [4:0] | full-scale trim code |
| IOUTP, IOUTN | output | real | current that the array draws into each pin from its load (A) |

The plusarg `+csdac_params=FILE` names the parameter file. With `+csdac_ideal` instead, every cell is ideal: 2.00 mA / 255 a unit at TRIM = 15, infinite output impedance, no delay and no glitch, and each pin loaded by 50 ohm and 2 pF. With neither the model stops with $fatal. The parameter STEP_PS (default 1) sets the integration step.

## 2. Equations

A code sampled at rising edge k reaches the cell flip-flops' inputs through the logic at edge k + 1, and the cells capture it at edge k + 2. Cell k switches at its switch-gate crossing, delay_on or delay_off after the rising CLK.

Each cell carries its own current into each pin. On_p is the current that the cell adds into IOUTP when its line is high, and on_n the current it adds into IOUTN when its line is low, each measured with its pin at v0_p or v0_n. A cell with its outputs swapped has both negative. Each current is scaled by the trim code and by the AVSS drop under the cell's units:

    I0 = on x (60 + TRIM) / (60 + trim_code) x (1 - gm/I x avss_drop)

and falls with the pin voltage V through the cell's output conductance g:

    I = I0 - g (V0 - V)

With x = AVDD - V, the drop across each load, the pin draws A - G x, where A sums I0 + g (AVDD - V0) and G sums g over the cells that feed the pin, plus the current base_p or base_n that flows with every cell off. Each pin then obeys

    C dx/dt = A - (G + 1/R) x

with R = 50 ohm and C the pin's whole capacitance, the 2 pF load and the array's own. The model steps this equation by STEP_PS with its exact solution for A and G held through the step, and updates A and G whenever a cell switches or TRIM changes. At each switching, the cell's units times the per-unit glitch charge of that transition (turning on or turning off) is added to each pin's charge, into the other pin for a cell with swapped outputs.

## 3. Parameters

The model bench runs at every corner that signoff gives it, on the extracted current_array, and takes each parameter from the run listed below.

| Parameter | Run | Method |
|---|---|---|
| trim_code | trim search (benches/trim.sp) | code nearest 2.00 mA full scale |
| on_p, on_n, v0_p, v0_n, base_p, base_n | benches/model_cells.sp: the static bench's trim search and twenty-state DC sweep | each output's current in every cell state, against the state with every cell off |
| g_p, g_n | benches/model_cells.sp: every line high, IOUTP lowered by 0 to 0.2 V through its load source | array conductance over the full-scale current, times each cell's current |
| gm/I | benches/model_cells.sp: bench copy of unit source r8c4 | gm / id at the first point of the conductance sweep |
| avss_drop | layout script's log (build/layout/current_array.log) | mean drop under each cell's units from the script's solution of the drawn AVSS mesh at the kit's typical resistances |
| cap_p, cap_n | step bench (benches/step.sp) at the least logic delay | time constant fitted to each pin's settling tail between 20 % and 1 % of the step, both edges, divided by 50 ohm |
| delay_on, delay_off | crossing bench (benches/crossing.sp) at the trim code | CLK pin at half supply to the SWP and SWN crossing, MSB cell 0 for cells 0 to 14, each LSB cell its own |
| glitch_on_p, glitch_on_n, glitch_off_p, glitch_off_n | same crossing run | integral of each pin's array current (load resistor current plus the whole capacitance's charging current) less ideal steps at each cell's crossing, over 0.1 ns before to 1.9 ns after the edge, per unit of the 31 switched units |

The bench runs the trim search and then the crossing bench in one lane, and the DC cell runs and then the step bench in a second, so that at most two ngspice processes run at once. It then compiles the model with its testbench (benches/model_tb.sv), runs the 128-sample coherent codes of benches/stimulus.py at bins 13 and 61, and reads each record with measure/spectrum.py. The testbench's clock, reset and code edges sit at the 50 % points of the transistor tone bench's sources, and the record holds the same 4,096 points, 32 a period from 20 ns on.

## 4. Results

The figures below come from `make model` on commit 455a8a4, with STATIC_RUNS set to the static runs of the clean-clone CI run of 455a8a4. Its first step is `signoff sim signoff/csdac.toml model --corner tt_1v80_27 --samples 0` (extracted current_array, no mismatch), which gave the same figures as the model bench of that CI run. The transistor SFDR is that of the tone bench in the same CI run.

| Figure | Model | Transistors | Limit |
|---|---|---|---|
| SFDR, bin 13 (dBc) | 58.31 | 58.05 | min 48 |
| ENOB, bin 13 (bit) | 8.010 | 7.957 | - |
| Model against transistors, bin 13 (dB) | 0.26 | - | max 3 |
| SFDR, bin 61 (dBc) | 54.17 | - | min 50 (stretch) |
| ENOB, bin 61 (bit) | 7.353 | - | - |

An ideal zero-order-hold DAC fed the same codes gives 58.23 dBc and 8.01 bit at bin 13, and the model with `+csdac_ideal` gives 58.25 dBc and 8.014 bit. At tt_1v80_27 the cells are close to ideal, so the model's bin-13 figure stays within 0.1 dB of the ideal one. The parameters of the same run are given below.

| Parameter | Value |
|---|---|
| Trim code | 15 |
| MSB cell current, IOUTP / IOUTN | 126.242 uA / 126.240 uA |
| Array output conductance, every line high | 0.236 uS |
| Unit gm/I | 7.449 /V |
| AVSS drop under a cell, least / most | 0.083 mV / 0.146 mV |
| Output time constant, IOUTP / IOUTN | 117.86 ps / 117.70 ps |
| Pin capacitance, IOUTP / IOUTN | 2.357 pF / 2.354 pF |
| CLK to crossing, MSB on / off | 348.4 ps / 348.8 ps |
| Glitch charge per unit, on: IOUTP / IOUTN | -0.395 fC / 0.348 fC |
| Glitch charge per unit, off: IOUTP / IOUTN | 0.350 fC / -0.277 fC |

The glitch charges are mostly a lag of the cell current behind its gate crossing, 40 ps to 50 ps of the 7.84 uA unit current, with opposite signs on the two pins.

The model bench of the same CI run gave the figures below at the three locked corners, beside the transistor tone of that run. The lane times are the trim search with the crossing bench, and the DC cell runs with the step bench, with eight runs sharing the machine.

| Corner | Trim code | SFDR bin 13 (dBc) | Transistor SFDR bin 13 (dBc) | ENOB bin 13 (bit) | SFDR bin 61 (dBc) | Time constant IOUTP (ps) | CLK to crossing (ps) | Lanes (s) |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 15 | 58.31 | 58.05 | 8.010 | 54.17 | 117.86 | 348.4 | 234 / 299 |
| ss_1v62_m40 | 23 | 58.36 | 58.39 | 8.004 | 52.36 | 120.13 | 507.8 | 331 / 379 |
| ff_1v98_85 | 5 | 58.31 | 58.01 | 8.001 | 52.50 | 116.87 | 278.2 | 227 / 233 |

The model's bin-13 figure lies within 0.3 dB of the transistors at every corner. In the earlier CI run of b7a97e6, whose logic delay in the tone bench was the Liberty estimate of 1.746 ns instead of the flow's 1.603 ns, the transistor tone gave 56.74 dBc at ff_1v98_85, 1.6 dB below the model; that difference was not traced.

### 4.1 SFDR over frequency

The same run swept every odd bin from 1 to 63 (build/model/sfdr_bins.csv). SFDR stays between 56.9 dBc and 59.9 dBc up to bin 31 and falls to 54.2 dBc at bin 61, the worst bin, as the hold's sinc response lowers the tone near the Nyquist frequency. ENOB falls from 8.07 bit to 7.31 bit at bin 63.

### 4.2 Mismatch

The same run drew 1,000 arrays (seed 1) with each unit current varied by the unit sigma of 0.646 %, estimated from the ten tt_1v80_27 sample runs of the static bench in the CI run of 455a8a4 (each cell's current over its units against the run's mean unit current). The peak INL and DNL of the draws are given below (build/model/mismatch.csv).

| Figure | Mean | Sigma | 99 % | Worst | Limit |
|---|---|---|---|---|---|
| INL (LSB) | 0.0897 | 0.0268 | 0.1645 | 0.2323 | max 0.5 |
| DNL (LSB) | 0.0665 | 0.0186 | 0.1182 | 0.1313 | max 0.3 |

The 30-seed transistor run of the static bench at tt_1v80_27 gave a mean INL of 0.1049 LSB and a mean DNL of 0.0726 LSB.

## 5. Planted fault

tests/faults/msb_swapped.patch swaps the switch gates of MSB cell 7 where spice/cell_array.spice connects the drivers to the drawn array, so the cell steers its current into the wrong output. `signoff sim` of the model bench at tt_1v80_27 on a patched copy of commit 67914a8 gave 25.04 dBc at bin 13 and 23.09 dBc at bin 61, against the 48 dBc row.

## 6. Run time

In `make model` on 455a8a4 at tt_1v80_27 the first lane (trim search and crossing) took 177 s and the second (DC cell runs and step) 211 s, and the model's two tones 2.2 s, with other simulations sharing the machine. In the CI run of 455a8a4 the model bench took 237 s to 382 s a corner. The odd-bin sweep and the mismatch draws take about 25 s more.

## 7. Limits of the model

Each cell's output conductance is the whole array's conductance shared in proportion to the cell currents, and the base currents have none. The AVSS drop is the layout script's solution with both edge trunks held at AVSS along the pins. The MSB cells share the delays of MSB cell 0, and the glitch charge per unit is that of the 31 units that the crossing bench switches together. The bench runs take no mismatch, and the mismatch draws vary only the static currents.
