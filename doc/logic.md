# Logic

The logic (rtl/csdac_logic.sv) registers the code, decodes its four MSBs into fifteen thermometer lines and registers the nineteen lines that feed the cell flip-flops. It is synthesised, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow, and in ngspice it runs as RTL in d_cosim with the clock-to-output delay that the flow reports.

## 1. Blocks

The logic holds the blocks below. Every register is clocked on the rising edge of CLK.

| Block | Registers | Function |
|---|---|---|
| reset synchroniser | 2 | RST_N clears both stages at once; they release on the second rising edge after RST_N rises |
| input register | 8 | samples D; cleared asynchronously to code 128 by the synchronised reset |
| thermometer decoder | none | line k (k = 0 to 14) is high when D[7:4] is greater than k |
| output register | 19 | lines 0 to 14 from the decoder, lines 15 to 18 from code bits 0 to 3; reset synchronously to code 128 |

The LSB lines pass through the output register beside the thermometer lines, so the decoder's delay never reaches the pins and all nineteen lines launch from the same register stage. A code sampled on edge k is on the lines after edge k + 1 and is captured by the cell flip-flops on edge k + 2. After RST_N is released the input register samples its first code on the third rising edge, so that code reaches the lines after the fourth.

The ports of the logic are listed below.

| Port | Direction | Description |
|---|---|---|
| clk | input | CLK pin of the macro, 400 MHz |
| rst_n | input | asynchronous reset, active low |
| d[7:0] | input | unsigned code |
| out[18:0] | output | out[14:0] thermometer lines of MSB cells 0 to 14, out[18:15] LSB cells of 1, 2, 4 and 8 units |

## 2. Logic bench and reset test

The logic bench (benches/logic_tb.sv, run by benches/logic.py as the `logic` bench) holds the real-number model (rtl/csdac_model.sv) with `+csdac_ideal`, which contains the logic as `logic_core`. It drives 1,036 codes, one a clock period, changing 1.0 ns after each rising edge: four full-scale jumps from 0 to 255 and back, every code up and down, every code once more in an order shuffled with a fixed seed, 256 codes drawn with the same seed, and a last 255, 0, 255. After every edge it compares the nineteen lines with a decode of the code that the input register holds, one edge late, and before every edge it compares the model's differential current and its differential pin voltage with the code that the cells hold. Each must lie within 0.5 LSB of the code, where one LSB is one code step of the differential output. Every mismatch counts one failure.

The reset test runs first in the same bench. D and RST_N start unknown, RST_N is asserted for four edges and released between edges, and D stays unknown until two edges after the release. Every unknown line bit is counted on each cycle from the first edge after RST_N is asserted until the first sampled code reaches the lines (seven cycles, 133 bits).

The results of `signoff sim signoff/csdac.toml logic` on aeb8b00 are given below.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | 0 |
| reset_unknowns | 0 | 0 |
| line checks | 1,041 | - |
| output checks | 1,039 | - |
| run time | 9 s | - |

With the planted decoder fault (tests/faults/decoder_stuck.patch, line 9 stuck at 0) the bench reported 803 failures on a patched copy. Two further scratch changes of a copy were each caught by the reset test: an input register without reset and a one-stage reset synchroniser both gave reset_unknowns = 19.

## 3. Flow

flow/run.sh runs the flow of `$FLOW_HOME` (default /opt/orfs/flow) in the run folder, with flow/config.mk and flow/constraint.sdc, on two cores, and flow/figures.py reads its reports. The settings that differ from the platform's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog source |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.50 | small block, short routes |
| BUFFER_PORTS_ARGS | -buffer_cell sky130_fd_sc_hd__buf_4 | the default port buffer, clkdlybuf4s15_1, added 0.65 ns to every line at the slow corner |
| CORNERS | slow_cold, slow_hot, fast_cold, fast_hot | ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95 |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | repair beyond zero slack |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the constraints are read again once the tree is built, then timing is repaired |
| PRE_FINAL_REPORT_TCL | flow/activity.tcl | switching activity of the power report |
| POST_FINAL_REPORT_TCL | flow/report.tcl | slack and clock-to-output of every corner |

The constraints are given below. Every cell and net delay is derated by 5 % (0.95 early, 1.05 late) at every corner.

| Constraint | Value |
|---|---|
| clock on clk | 2.5 ns, 0.10 ns input transition |
| cell flip-flop clock (virtual) | 2.5 ns, source latency 0.086 ns early and 0.130 ns late |
| output delay of out[18:0], max | 0.231 ns (cell flip-flop setup) |
| output delay of out[18:0], min | 0.054 ns (minus the cell flip-flop hold of -0.054 ns) |
| output load | 20 fF |
| input delay of d[7:0] and rst_n | 1.0 ns max, 0.2 ns min, against clk |
| input driver | sky130_fd_sc_hd__buf_2 |

The latency of the cell flip-flop clock is the analog clock buffer's delay from the CLK pin, clock_buffer_ns of the crossing bench in the clean-clone CI run of b7a97e6 (0.086 ns at ff_1v98_85, 0.099 ns at tt_1v80_27, 0.130 ns at ss_1v62_m40). The setup and hold of cell_flop come from benches/flop_timing.sp (`make flop_timing`), which drives its D input through 1 kohm with 80 ps edges and its CK input from the clock buffer loaded by nineteen flip-flops, and bisects the data edge against the CK edge to 10 % push-out of the clock to Q delay. The figures below are from signoff sim of the flop_timing bench (corners/flop_timing.toml, the deck of 54474d9), with the worst of both data edges.

| Corner | Setup (ns) | Hold (ns) | Clock to Q (ps) |
|---|---|---|---|
| ss_1v62_m40 | 0.231 | -0.083 | 122 to 185 |
| ff_1v98_85 | 0.110 | -0.054 | 69 to 92 |

The hold is negative because the data reaches the master through an inverter and a transmission gate, which are slower than the flop's own clock inverter that closes that gate.

## 4. Results

The results of `signoff sim signoff/csdac.toml flow` on aeb8b00 are given below. The whole flow took 74 s on two cores.

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns, worst of four corners | 0.195 (slow_cold, d to the input register) | 0 or more |
| hold_slack_ns, worst of four corners | 0.062 (slow_cold, rst_n removal at the synchroniser) | 0 or more |
| route_violations | 0 | 0 |
| cells (without fill and taps) | 107, of which 29 flip-flops and 7 clock buffers | - |
| die | 53.34 um x 53.34 um, 51 % of the core used | - |

The output lines have more margin than the inputs. Their setup slack is 0.75 ns at slow_cold, because each line is one dfxtp_1 and one buf_4 from the clock tree.

## 5. Timing at the pins

The clock-to-output delay runs from the CLK pin to each output port, with the clock tree and the derate included. The window below is the least arrival over the fast corners and the greatest over the slow ones, from the same run.

| Figure | Value (ns) | Corner |
|---|---|---|
| logic_delay_min_ns | 0.453 | ff_n40C_1v95 |
| logic_delay_max_ns | 1.603 | ss_n40C_1v60 |

spice/logic_cosim.spice sets logic_delay_min and logic_delay_max to these values, and the step bench runs at both. The window estimated from the Liberty tables before the flow was built was 0.511 ns to 1.746 ns. With the new window, `signoff sim signoff/csdac.toml step --corner tt_1v80_27 --samples 0` on 9109856 gave a settling time of 1.150 ns at both ends and an output move of 0.024 LSB before the capturing edge at both, the same settling time as the clean-clone CI run of b7a97e6 with the estimated window.

## 6. Power

The power below is the flow's own report (report_power on the routed netlist with extracted parasitics) at 400 MHz, with every data input toggling on half the clock periods (activity 0.5, duty 0.5) and rst_n held high. It is the logic's alone, on DVDD, and leaves out the analog blocks.

| Corner | Sequential (mW) | Combinational (mW) | Clock (mW) | Total (mW) |
|---|---|---|---|---|
| slow_cold | 0.481 | 0.285 | 0.406 | 1.17 |
| slow_hot | 0.490 | 0.294 | 0.421 | 1.20 |
| fast_cold | 0.723 | 0.420 | 0.599 | 1.74 |
| fast_hot | 0.746 | 0.449 | 0.645 | 1.84 |

logic_power_mw is the greatest of them, 1.84 mW, against the plan's budget of 2.0 mW.
