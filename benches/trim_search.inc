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
* every slave set to it, read at the block's last point. A reading with any
* switch gate between 10 % and 90 % of AVDD has a balanced cell and is never
* used. Round 1 reads code 15; the code nearest 2.00 mA is predicted from it,
* the full scale being close to proportional to 60 + code, and its
* neighbours are read until two neighbouring codes bracket 2.00 mA. A
* rejected reading is taken once more, and a second rejection stops the
* bench.
* vectors that every reading needs, whatever the including deck saves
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

* Values that must outlive an analysis are kept in variables, because every
* analysis makes a new plot.
set trim_code = -1
set trim_readings = 0
set trim_retries = 0
set trim_rejected = 0
set trim_ok = 0
set fs_untrimmed = -1
set fs_trimmed = -1

if $?trim_sweep_first

  * ----------------------------------------------------------------------
  * Readings in the continued sweep
  * ----------------------------------------------------------------------
  * Each round is one analysis of one or two blocks of the including deck,
  * whose slots 0 and 1 hold the codes. Round 1 reads code 15, round 2 the
  * two codes around the prediction, and later rounds extend the pair by one
  * code until it brackets 2.00 mA. A round with a rejected reading is run
  * once more, and a second rejection stops the search.
  set code_a = 15
  set code_b = -1
  set round_retried = 0
  set low_code = 99
  set low_fs = -1
  set high_code = -1
  set high_fs = -1
  set best_error = 1e9
  foreach round 1 2 3 4 5 6
    if $code_a >= 0
      reset
      if $static_fast_op = 1
        option noopiter
        option gminsteps=0
      end
      alter vmode dc = 2
      alter vslot0 dc = $code_a
      set block_count = 1
      if $code_b >= 0
        alter vslot1 dc = $code_b
        set block_count = 2
      end
      let last_index = $block_count * $trim_sweep_first - 1
      dc vsweep 0 $&last_index 1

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

      * readings of this round
      set round_bad = 0
      let block = 0
      let blocks = $block_count
      while block lt blocks
        let read_index = (block + 1) * $trim_sweep_first - 1
        let code_read = floor(v(trim_now)[read_index] + 0.5)
        let fs_read = fs_sweep[read_index]
        let bad_read = bad[read_index]
        set code_text = "$&code_read"
        if bad_read gt 0
          echo "trim reading at code $code_text: $&bad_read wrong cells and midrail switch gates, rejected"
          set round_bad = 1
        else
          echo "trim reading at code $code_text: $&fs_read mA"
          let count = $trim_readings + 1
          set trim_readings = "$&count"
          if abs(code_read - 15) lt 0.5
            set fs_untrimmed = "$&fs_read"
          end
          if abs(fs_read - 2.0) lt $best_error
            let error_now = abs(fs_read - 2.0)
            set best_error = "$&error_now"
            set trim_code = $code_text
            set fs_trimmed = "$&fs_read"
          end
          if code_read lt $low_code
            set low_code = $code_text
            set low_fs = "$&fs_read"
          end
          if code_read gt $high_code
            set high_code = $code_text
            set high_fs = "$&fs_read"
          end
        end
        let block = block + 1
      end

      * next round
      if $round_bad = 1
        if $round_retried = 0
          set round_retried = 1
          let count = $trim_retries + 1
          set trim_retries = "$&count"
        else
          let count = $trim_rejected + 1
          set trim_rejected = "$&count"
          set code_a = -1
        end
      else
        set round_retried = 0
        if $code_a = 15 & $code_b < 0
          let predicted = floor(75 * 2.0 / $fs_untrimmed - 60)
          if predicted gt 30
            let predicted = 30
          end
          if predicted lt 0
            let predicted = 0
          end
          let predicted_next = predicted + 1
          set code_a = "$&predicted"
          set code_b = "$&predicted_next"
        else
          set code_b = -1
          let next = -1
          if ($low_fs gt 2.0) & ($low_code gt 0)
            let next = $low_code - 1
          end
          if ($high_fs lt 2.0) & ($high_code lt 31)
            let next = $high_code + 1
          end
          set code_a = "$&next"
        end
      end
    end
  end
  alter vmode dc = 0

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
