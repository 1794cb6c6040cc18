# Real-number model

The real-number model (rtl/csdac_model.sv) is the macro's own logic, csdac_logic, followed by nineteen current cells and the two output loads, in SystemVerilog reals for Icarus. Every cell parameter comes from transistor runs of the blocks at one corner, which the model bench (benches/model.py) makes and writes into a parameter file. The model then converts a tone in under a second, where the transistor tone bench took 371 s to 374 s a corner, trim search included, in the clean-clone CI run of b059b55, so it serves the SFDR sweep over frequency, the mismatch statistics and the logic bench.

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

The figures below come from `make model` on commit b059b55 in the clone of its clean-clone CI run, with STATIC_RUNS set to the static runs of that CI run. Its first step is `signoff sim signoff/csdac.toml model --corner tt_1v80_27 --samples 0` (extracted current_array, no mismatch), which wrote the same parameter file and the same figures as the model bench of that CI run. The transistor SFDR is that of the tone bench in the same CI run.

| Figure | Model | Transistors | Limit |
|---|---|---|---|
| SFDR, bin 13 (dBc) | 58.31 | 58.16 | min 48 |
| ENOB, bin 13 (bit) | 7.993 | 7.974 | - |
| Model against transistors, bin 13 (dB) | 0.15 | - | max 3 |
| SFDR, bin 61 (dBc) | 52.16 | - | min 50 (stretch) |
| ENOB, bin 61 (bit) | 7.281 | - | - |

An ideal zero-order-hold DAC fed the same codes gives 58.23 dBc and 8.011 bit at bin 13, and the model with `+csdac_ideal` on 127971d gives 58.25 dBc and 8.014 bit. At tt_1v80_27 the model's bin-13 SFDR stays within 0.1 dB of the ideal one. The parameters of the same run are given below.

| Parameter | Value |
|---|---|
| Trim code | 15 |
| MSB cell current, IOUTP / IOUTN | 126.256 uA / 126.254 uA |
| Array output conductance, every line high | 0.192 uS |
| Unit gm/I | 7.450 /V |
| AVSS drop under a cell, least / most | 0.018 mV / 0.041 mV |
| Output time constant, IOUTP / IOUTN | 113.05 ps / 113.39 ps |
| Pin capacitance, IOUTP / IOUTN | 2.261 pF / 2.268 pF |
| CLK to crossing, MSB on / off | 355.1 ps / 355.4 ps |
| Glitch charge per unit, on: IOUTP / IOUTN | -0.407 fC / 0.315 fC |
| Glitch charge per unit, off: IOUTP / IOUTN | 0.365 fC / -0.242 fC |

The glitch charges have opposite signs on the two pins and equal 31 ps to 52 ps of the 7.84 uA unit current. They grow with the gate-drain capacitance of the switches, which is why the switches were not made larger than 1.5 times their first W/L (design-failure note "Settling with shielded common-source nets"). The output time constant is fitted to the step, so it holds the common-source tail too; the switch driver's 1.0 um keepers shortened that tail (design-failure note "Full-scale step late at slow transistors, 1.62 V and 85 C").

The model bench of the same CI run gave the figures below at the three locked corners, beside the transistor tone of that run. The lane times are the trim search with the crossing bench, and the DC cell runs with the step bench, with other runs of the CI run sharing the machine.

| Corner | Trim code | SFDR bin 13 (dBc) | Transistor SFDR bin 13 (dBc) | ENOB bin 13 (bit) | SFDR bin 61 (dBc) | Time constant IOUTP (ps) | CLK to crossing (ps) | Lanes (s) |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 15 | 58.31 | 58.16 | 7.993 | 52.16 | 113.05 | 355.1 | 95 / 121 |
| ss_1v62_m40 | 23 | 58.37 | 58.38 | 8.004 | 54.18 | 104.81 | 518.2 | 94 / 195 |
| ff_1v98_85 | 5 | 58.31 | 58.08 | 7.987 | 51.34 | 114.37 | 283.5 | 87 / 111 |

The model's bin-13 figure lies within 0.25 dB of the transistors at every corner. The bin-61 figure at ff_1v98_85 is the lowest of the three and clears the 50 dBc stretch row by 1.34 dB.

### 4.1 SFDR over frequency

The same run swept every odd bin from 1 to 63 (build/model/sfdr_bins.csv). SFDR stays between 56.9 dBc and 59.8 dBc up to bin 31 and falls to 52.2 dBc at bin 61, the worst bin, as the hold's sinc response lowers the tone near the Nyquist frequency. ENOB falls from 8.03 bit at bin 1 to 7.24 bit at bin 63.

### 4.2 Mismatch

The same run drew 1,000 arrays (seed 1) with each unit current varied by the unit sigma of 0.714 %, estimated from the ten tt_1v80_27 sample runs of the static bench in the CI run of b059b55 (each cell's current over its units against the run's mean unit current). The peak INL and DNL of the draws are given below (build/model/mismatch.csv).

| Figure | Mean | Sigma | 99 % | Worst | Limit |
|---|---|---|---|---|---|
| INL (LSB) | 0.0991 | 0.0297 | 0.1817 | 0.2566 | max 0.5 |
| DNL (LSB) | 0.0735 | 0.0206 | 0.1306 | 0.1451 | max 0.3 |

The 30-seed transistor run of the static bench at tt_1v80_27 (`make mc SAMPLES=30` on e8968ea, whose circuits differ from those of b059b55 only in the switch drivers' keepers; the static bench holds every switch gate at a rail) gave a mean INL of 0.1074 LSB and a mean DNL of 0.0725 LSB.

## 5. Planted fault

tests/faults/msb_swapped.patch swaps the switch gates of MSB cell 7 where spice/cell_array.spice connects the drivers to the drawn array, so the cell steers its current into the wrong output. In the clean-clone CI run of b059b55 the fault check ran the model bench on the patched copy, and model_sfdr caught it at 25.02 dBc at bin 13 against the 48 dBc row. That run reports no bin-61 figure of the fault.

## 6. Run time

In `make model` on b059b55 at tt_1v80_27, with nothing else on the machine, the first lane (trim search and crossing) took 69 s and the second (DC cell runs and step) 107 s, and the model's two tones 2.1 s; the odd-bin sweep and the mismatch draws were not timed. In the CI run of b059b55 the lanes took 87 s to 95 s and 111 s to 195 s a corner.

## 7. Limits of the model

Each cell's output conductance is the whole array's conductance shared in proportion to the cell currents, and the base currents have none. The AVSS drop is the layout script's solution with both edge trunks held at AVSS along the pins. The MSB cells share the delays of MSB cell 0, and the glitch charge per unit is that of the 31 units that the crossing bench switches together. The bench runs take no mismatch, and the mismatch draws vary only the static currents.
