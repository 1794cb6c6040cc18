* ============================================================================
* trim_search.inc       full-scale trim search shared by the benches
* ============================================================================

* The including deck is static_sweep.inc, which holds the trim pins of
* trim_pins.inc and feeds the output loads through vloadp and vloadn. The
* code is left on the trim sources, and trim_ok tells the deck whether its
* full scale lies inside 2.00 mA +-2 %.

* ----------------------------------------------------------------------------
* Continuation of DC points
* ----------------------------------------------------------------------------
* The PDK runs ngspice in its hsa mode, which solves every point of a DC sweep
* from junction defaults unless the circuit holds an event-driven instance.
* This bridge reads AVDD, so its output never changes, and its presence makes
* each point continue from the last one. Without it no flip-flop state
* survives from one point of a sweep to the next.
ahold   [AVDD] [avdd_held]      dc_hold_bridge
.model  dc_hold_bridge adc_bridge(in_low=0.4 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* ngspice sets trtol to xtrtol once the circuit holds an XSPICE instance.
* Keep the default of 7, so that a transient of the including deck takes the
* same steps as it would without the bridge.
.options xtrtol=7

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Every reading is a block of the continued sweep of static_sweep.inc, which
* sets trim_sweep_first to the points of a block, with every line high and
* every slave set to it, read at the block's last point. One analysis reads
* all 32 codes in Gray order, and the code nearest 2.00 mA is chosen. Each
* analysis costs a restart from junction defaults at its first point, as
* much as a hundred or more continued points, so reading every code in one
* analysis is cheaper than a search of several analyses.
*
* A reading with a wrong cell or a switch gate between 10 % and 90 % of AVDD
* has a balanced cell and is never used. The rejected codes, at most eight,
* are read once more in a second analysis, and a second rejection stops the
* bench.
.save i(vloadp) i(vloadn)
.save v(xdut.xarray.swp0)  v(xdut.xarray.swn0)  v(xdut.xarray.swp1)  v(xdut.xarray.swn1)
.save v(xdut.xarray.swp2)  v(xdut.xarray.swn2)  v(xdut.xarray.swp3)  v(xdut.xarray.swn3)
.save v(xdut.xarray.swp4)  v(xdut.xarray.swn4)  v(xdut.xarray.swp5)  v(xdut.xarray.swn5)
.save v(xdut.xarray.swp6)  v(xdut.xarray.swn6)  v(xdut.xarray.swp7)  v(xdut.xarray.swn7)
.save v(xdut.xarray.swp8)  v(xdut.xarray.swn8)  v(xdut.xarray.swp9)  v(xdut.xarray.swn9)
.save v(xdut.xarray.swp10) v(xdut.xarray.swn10) v(xdut.xarray.swp11) v(xdut.xarray.swn11)
.save v(xdut.xarray.swp12) v(xdut.xarray.swn12) v(xdut.xarray.swp13) v(xdut.xarray.swn13)
.save v(xdut.xarray.swp14) v(xdut.xarray.swn14) v(xdut.xarray.swp15) v(xdut.xarray.swn15)
.save v(xdut.xarray.swp16) v(xdut.xarray.swn16) v(xdut.xarray.swp17) v(xdut.xarray.swn17)
.save v(xdut.xarray.swp18) v(xdut.xarray.swn18)

.csparam trim_supply = {vdd}

.control
set num_threads=1

* Values that must outlive an analysis are kept in variables or in the
* vectors of the first plot, because every analysis makes a new plot.
set trim_code = -1
set trim_readings = 0
set trim_retries = 0
set trim_rejected = 0
set trim_ok = 0
set fs_untrimmed = -1
set fs_trimmed = -1

if $?trim_sweep_first

  * ----------------------------------------------------------------------
  * Every code in one analysis
  * ----------------------------------------------------------------------
  * The deck has just been loaded, so this first analysis needs no reset.
  * Four points a block (phases 0, 2.5, 5 and 7.5) suffice, because each
  * block flips one pin, and the pins reach the code at phase 7.5, which is
  * read. With all ten points a reading cost about twice as much.
  if $dc_gmin_first = 1
    option gminsteps=1
  end
  alter vmode dc = 2
  alter vslot0 dc = -1
  let trim_step = $trim_sweep_first / 4
  let last_index = 32 * $trim_sweep_first - trim_step
  dc vsweep 0 $&last_index $&trim_step
  set trim_plot = $curplot

  let fs_sweep = 1000 * (i(vloadp) + i(vloadn))
  let gate_low = 0.1 * trim_supply
  let gate_high = 0.9 * trim_supply
  let bad = 0 * fs_sweep
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let gate_p = v(xdut.xarray.swp$cell)
    let gate_n = v(xdut.xarray.swn$cell)
    let bad = bad + (gate_p lt gate_n)
    let bad = bad + (gate_p gt gate_low) * (gate_p lt gate_high)
    let bad = bad + (gate_n gt gate_low) * (gate_n lt gate_high)
  end

  * readings by code, -1 where none was taken
  let code_fs = 0 * vector(32) - 1
  let code_bad = 0 * vector(32) + 1
  let block = 0
  while block lt 32
    let read_index = 4 * block + 3
    let code_read = floor(v(trim_now)[read_index] + 0.5)
    let code_fs[code_read] = fs_sweep[read_index]
    let code_bad[code_read] = bad[read_index]
    let block = block + 1
  end

  * ----------------------------------------------------------------------
  * Rejected codes read again
  * ----------------------------------------------------------------------
  set retry_list = ( )
  set retry_count = 0
  let code = 0
  while code lt 32
    if code_bad[code] gt 0
      set retry_code = "$&code"
      set retry_list = ( $retry_list $retry_code )
      let count = $retry_count + 1
      set retry_count = "$&count"
    end
    let code = code + 1
  end
  if $retry_count > 8
    echo "error: $retry_count trim readings rejected for balanced cells"
    quit 1
  end

  if $retry_count > 0
    set trim_retries = $retry_count
    reset
    if $dc_gmin_first = 1
      option gminsteps=1
    end
    alter vmode dc = 2
    set slot_index = 0
    foreach retry_code $retry_list
      echo "trim reading at code $retry_code rejected, read again"
      alter vslot$slot_index dc = $retry_code
      let next_slot = $slot_index + 1
      set slot_index = "$&next_slot"
    end
    let last_index = $retry_count * $trim_sweep_first - 1
    dc vsweep 0 $&last_index 1
    set retry_plot = $curplot

    let retry_fs = 1000 * (i(vloadp) + i(vloadn))
    let retry_bad = 0 * retry_fs
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
      let gate_p = v(xdut.xarray.swp$cell)
      let gate_n = v(xdut.xarray.swn$cell)
      let retry_bad = retry_bad + (gate_p lt gate_n)
      let retry_bad = retry_bad + (gate_p gt 0.1 * trim_supply) * (gate_p lt 0.9 * trim_supply)
      let retry_bad = retry_bad + (gate_n gt 0.1 * trim_supply) * (gate_n lt 0.9 * trim_supply)
    end
    let slot = 0
    while slot lt $retry_count
      let read_index = (slot + 1) * $trim_sweep_first - 1
      let code_read = floor(v(trim_now)[read_index] + 0.5)
      let fs_read = retry_fs[read_index]
      let bad_read = retry_bad[read_index]
      set code_text = "$&code_read"
      set fs_text = "$&fs_read"
      set bad_text = "$&bad_read"
      setplot $trim_plot
      let code_fs[$code_text] = $fs_text
      let code_bad[$code_text] = $bad_text
      setplot $retry_plot
      let slot = slot + 1
    end
    setplot $trim_plot
  end

  * ----------------------------------------------------------------------
  * Code nearest 2.00 mA
  * ----------------------------------------------------------------------
  let best_error = 1e9
  let code = 0
  while code lt 32
    let fs_read = code_fs[code]
    set code_text = "$&code"
    let bad_read = code_bad[code]
    if bad_read gt 0
      echo "trim reading at code $code_text: $&bad_read wrong cells and midrail switch gates, rejected"
      let count = $trim_rejected + 1
      set trim_rejected = "$&count"
    else
      echo "trim reading at code $code_text: $&fs_read mA"
      let count = $trim_readings + 1
      set trim_readings = "$&count"
      if abs(fs_read - 2.0) lt best_error
        let best_error = abs(fs_read - 2.0)
        set trim_code = $code_text
        set fs_trimmed = "$&fs_read"
      end
    end
    let code = code + 1
  end
  if code_bad[15] eq 0
    let fs_read = code_fs[15]
    set fs_untrimmed = "$&fs_read"
  end
  alter vmode dc = 0
  alter vslot0 dc = 0

else
  echo "error: the trim search needs the continued sweep of static_sweep.inc"
  quit 1
end

* ----------------------------------------------------------------------------
* Chosen code
* ----------------------------------------------------------------------------
echo "trim_readings = $trim_readings"
echo "trim_retries = $trim_retries"
if $trim_rejected > 0
  echo "error: $trim_rejected trim readings rejected for balanced cells"
  quit 1
end
if $trim_code < 0
  echo "error: the trim search took no reading"
  quit 1
end
alter vtrim dc = $trim_code
echo "trim_code = $trim_code"
echo "fs_untrimmed_ma = $fs_untrimmed"
echo "fs_ma = $fs_trimmed"
let fs_chosen = $fs_trimmed
if (fs_chosen ge 1.96) and (fs_chosen le 2.04)
  set trim_ok = 1
end
.endc
