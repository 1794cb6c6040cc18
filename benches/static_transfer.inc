* ============================================================================
* static_transfer.inc   cell-state and code sweeps with the cell check
* ============================================================================

* The including deck lists the sweeps in static_sweeps by their number of
* steps: 20 cell states (written to cells.dat, and each output's current to
* cells_p.dat and cells_n.dat), 256 codes or the 32 carry codes (codes.dat,
* with the code as the step). Each step is read at the last point of its
* block. A step is wrong when any cell's switches do not follow its data
* line or any switch gate lies between 10 % and 90 % of AVDD.
*
* A restarted point can leave a held state wrong, so the wrong steps of a
* sweep, at most eight, are swept once more in a short second analysis
* (every cell off, then those steps). A step that is wrong twice, or more
* than eight wrong steps, stops the bench before anything is written.
.control
set num_threads=1
if $trim_ok = 0
  echo "error: full scale outside 2.00 mA +-2 % after trim, transfer not run"
  quit 1
end
set static_retries = 0

foreach sweep $static_sweeps

  * ------------------------------------------------------------------------
  * Whole sweep
  * ------------------------------------------------------------------------
  * A point that restarts (section 6 of the design-failure note on the
  * static sweep's restarts) holds its block under source stepping, because
  * the index sources are read as fractions of AVDD.
  * Every second phase is swept (0, 2, 4, 6 and 8, read at 8), which halves
  * the points and leaves the restarts as they were.
  reset
  if $dc_gmin_first = 1
    option gminsteps=1
  end
  alter vtrim dc = $trim_code
  if $sweep = 20
    alter vmode dc = 0
  end
  if $sweep = 32
    alter vmode dc = 5
  end
  if $sweep = 256
    alter vmode dc = 1
  end
  set block_points = 5
  let state_step = sweep_points / $block_points
  set state_step = "$&state_step"
  let last_index = ($sweep + 1) * sweep_points - $state_step
  dc vsweep 0 $&last_index $state_step
  set sweep_plot = $curplot

  let idiff = i(vloadp) - i(vloadn)
  let ioutp = i(vloadp)
  let ioutn = i(vloadn)
  let readout = (v(phase) gt (sweep_points - $state_step - 0.5)) * (v(block) gt 0.5)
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
  let step_index = v(stepnum)
  echo "$sweep: $&read_count steps read, $&wrong_count wrong cells, $&midrail_count midrail switch gates"
  if read_count ne $sweep
    echo "error: $sweep sweep read $&read_count steps, transfer not written"
    quit 1
  end

  * wrong steps
  * failed_list holds the state or code of each (the decoded step, which
  * goes into a slot) and failed_places its place in the whole sweep, which
  * differ in the carry sweep.
  set failed_count = 0
  set failed_list = ( )
  let failed_places = vector(9)
  let step = 0
  let steps = $sweep
  while step lt steps
    let read_index = (step + 2) * $block_points - 1
    if (wrong[read_index] + midrail[read_index]) gt 0
      let decoded_step = step_index[read_index]
      set failed_step = "$&decoded_step"
      set failed_list = ( $failed_list $failed_step )
      if $failed_count < 9
        let failed_places[$failed_count] = step
      end
      let count = $failed_count + 1
      set failed_count = "$&count"
    end
    let step = step + 1
  end
  if $failed_count > 8
    echo "error: $failed_count steps of the $sweep sweep wrong, transfer not written"
    wrdata failed_steps.dat step_index wrong midrail idiff
    quit 1
  end

  * ------------------------------------------------------------------------
  * Second sweep of the wrong steps
  * ------------------------------------------------------------------------
  if $failed_count > 0
    echo "$sweep: $failed_count steps swept again"
    let count = $static_retries + $failed_count
    set static_retries = "$&count"
    reset
    if $dc_gmin_first = 1
      option gminsteps=1
    end
    alter vtrim dc = $trim_code
    set slot_index = 0
    foreach failed_step $failed_list
      alter vslot$slot_index dc = $failed_step
      let next_slot = $slot_index + 1
      set slot_index = "$&next_slot"
    end
    if $sweep = 20
      alter vmode dc = 3
    else
      alter vmode dc = 4
    end
    let last_index = ($failed_count + 1) * sweep_points - 1
    dc vsweep 0 $&last_index 1
    set retry_plot = $curplot

    let retry_current = i(vloadp) - i(vloadn)
    let retry_p = i(vloadp)
    let retry_n = i(vloadn)
    let retry_half = sweep_supply / 2
    let retry_low = 0.1 * sweep_supply
    let retry_high = 0.9 * sweep_supply
    let retry_bad = 0 * retry_current
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
      let level_p = v(xdut.xarray.swp$cell)
      let level_n = v(xdut.xarray.swn$cell)
      let retry_bad = retry_bad + ((v(line$cell) gt retry_half) ne (level_p gt level_n))
      let retry_bad = retry_bad + (level_p gt retry_low) * (level_p lt retry_high)
      let retry_bad = retry_bad + (level_n gt retry_low) * (level_n lt retry_high)
    end
    let slot = 0
    let slots = $failed_count
    while slot lt slots
      let read_index = (slot + 2) * sweep_points - 1
      let retried_step = v(stepnum)[read_index]
      let retried_bad = retry_bad[read_index]
      let retried_current = retry_current[read_index]
      let retried_p = retry_p[read_index]
      let retried_n = retry_n[read_index]
      set retried_text = "$&retried_step"
      echo "$sweep: step $retried_text swept again, $&retried_bad wrong cells and midrail switch gates"
      if retried_bad gt 0
        echo "error: step $retried_text of the $sweep sweep wrong twice, transfer not written"
        quit 1
      end
      set current_text = "$&retried_current"
      set current_p_text = "$&retried_p"
      set current_n_text = "$&retried_n"
      set slot_text = "$&slot"

      * reading into the whole sweep
      setplot $sweep_plot
      let whole_step = failed_places[$slot_text]
      let read_index = (whole_step + 2) * $block_points - 1
      let idiff[read_index] = $current_text
      let ioutp[read_index] = $current_p_text
      let ioutn[read_index] = $current_n_text
      let wrong[read_index] = 0
      let midrail[read_index] = 0
      setplot $retry_plot
      let slot = slot + 1
    end
    setplot $sweep_plot
  end
  echo "static_retries = $static_retries"

  if $sweep = 20
    wrdata cells.dat step_index idiff readout
    wrdata cells_p.dat step_index ioutp readout
    wrdata cells_n.dat step_index ioutn readout
  else
    wrdata codes.dat step_index idiff readout
  end
end
.endc
