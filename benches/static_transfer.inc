* ============================================================================
* static_transfer.inc   cell-state and code sweeps with the cell check
* ============================================================================

* The including deck lists the sweeps in static_sweeps by their number of
* steps: 20 cell states (written to cells.dat) or 256 codes (codes.dat). Each
* step is read at its last point, CLK = AVDD held. A step with any cell whose
* switches do not follow its data line, or whose switch gates lie between
* 10 % and 90 % of AVDD, stops the bench before anything is written.
.control
set num_threads=1
if $trim_ok = 0
  echo "error: full scale outside 2.00 mA +-2 % after trim, transfer not run"
  quit 1
end

foreach sweep $static_sweeps
  if $sweep = 20
    alter vmode dc = 0
  else
    alter vmode dc = 1
  end
  let last_index = ($sweep + 1) * sweep_points - 1
  dc vsweep 0 $&last_index 1

  let steps = $sweep
  let idiff = i(vloadp) - i(vloadn)
  let readout = (v(phase) gt (sweep_points - 1.5)) * (v(stepnum) gt -0.5)
  let half = sweep_supply / 2
  let level_low = 0.1 * sweep_supply
  let level_high = 0.9 * sweep_supply
  let wrong = 0 * readout
  let midrail = 0 * readout
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let level_p = v(xdut.xarray.swp$cell)
    let level_n = v(xdut.xarray.swn$cell)
    let wrong = wrong + readout * ((v(line$cell) gt half) ne (level_p gt level_n))
    let midrail = midrail + readout * (level_p gt level_low) * (level_p lt level_high)
    let midrail = midrail + readout * (level_n gt level_low) * (level_n lt level_high)
  end
  let wrong_count = mean(wrong) * length(wrong)
  let midrail_count = mean(midrail) * length(midrail)
  let read_count = mean(readout) * length(readout)
  echo "$sweep: $&read_count steps read, $&wrong_count wrong cells, $&midrail_count midrail switch gates"
  let step_index = v(stepnum)
  if (wrong_count > 0) or (midrail_count > 0) or (read_count ne steps)
    echo "error: $sweep sweep does not resolve every cell, transfer not written"
    wrdata failed_steps.dat step_index wrong midrail v(clk) v(xdut.ck) idiff
    quit 1
  end
  if $sweep = 20
    wrdata cells.dat step_index idiff readout
  else
    wrdata codes.dat step_index idiff readout
  end
end
.endc
