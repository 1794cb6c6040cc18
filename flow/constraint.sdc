# ============================================================================
# constraint.sdc        timing of csdac_logic at 400 MS/s
# ============================================================================

current_design csdac_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
set period 2.5

create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.10 [get_ports clk]

# The 19 cell flip-flops capture on CK, which the analog clock buffer delays
# from the CLK pin by 0.086 ns (ff_1v98_85), 0.099 ns (tt_1v80_27) and
# 0.130 ns (ss_1v62_m40). These are clock_buffer_ns of the crossing bench in
# the clean-clone CI run of b7a97e6. The virtual clock carries the least and
# greatest of them as source latency.
create_clock -name cell_clk -period $period
set_clock_latency -source -early 0.086 [get_clocks cell_clk]
set_clock_latency -source -late  0.130 [get_clocks cell_clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Lines to the cell flip-flops
# ----------------------------------------------------------------------------
# Setup and hold of cell_flop at its CK pin, the worst of both data edges,
# with 10% push-out of its clock to Q. From signoff sim of the flop_timing
# bench (corners/flop_timing.toml, the deck of 54474d9): setup 0.231 ns at ss_1v62_m40 and
# 0.110 ns at ff_1v98_85, hold -0.083 ns and -0.054 ns. The hold is
# negative because the data reaches the master through an inverter and a
# transmission gate, which take longer than the flop's own clock inverter
# needs to close that gate.
set flop_setup 0.231
set flop_hold  -0.054

set lines [get_ports {out[*]}]
set_output_delay -clock cell_clk -max $flop_setup          $lines
set_output_delay -clock cell_clk -min [expr {-$flop_hold}] $lines
# Route across the array edge and the cell flip-flop's D input
set_load 0.020 $lines

# ----------------------------------------------------------------------------
# Code and reset inputs
# ----------------------------------------------------------------------------
# The code source launches on the same CLK edge from an ideal clock, with
# 1.0 ns of its own delay at most and 0.2 ns at least.
set inputs [get_ports {d[*] rst_n}]
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
