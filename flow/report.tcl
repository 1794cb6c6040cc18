# ============================================================================
# report.tcl            slack and clock-to-output at the Liberty corners
# ============================================================================

set report [open $::env(REPORTS_DIR)/csdac_timing.rpt w]

# ----------------------------------------------------------------------------
# Worst slack of each corner
# ----------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set paths [find_timing_paths -path_delay $side -corner $corner -group_path_count 1]
    if {[llength $paths] == 0} {
      error "no $check path at corner $corner"
    }
    set slack [get_property [lindex $paths 0] slack]
    foreach path $paths {
      set slack [expr {min($slack, [get_property $path slack])}]
    }
    puts $report [format "slack %-6s %-10s %.4f" $check $corner $slack]
  }
}

# ----------------------------------------------------------------------------
# Clock-to-output of each line
# ----------------------------------------------------------------------------
# Arrival of the latest and earliest edge at each output port, counted from
# the CLK pin, clock tree and derates included.
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    foreach port [get_ports out*] {
      set paths [find_timing_paths -to $port -path_delay $side -corner $corner]
      if {[llength $paths] == 0} {
        error "no $side path to [get_full_name $port] at corner $corner"
      }
      set arrival [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
      puts $report [format "output %-3s %-10s %-8s %.4f" $side $corner [get_full_name $port] $arrival]
    }
  }
}

close $report
