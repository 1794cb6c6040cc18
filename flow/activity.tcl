# ============================================================================
# activity.tcl          switching activity for the final power report
# ============================================================================

# Random codes at 400 MS/s: each data input toggles on half the clock
# periods, and RST_N stays released.
set_power_activity -input -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0
