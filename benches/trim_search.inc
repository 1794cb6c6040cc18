* ============================================================================
* trim_search.inc       full-scale trim search shared by the benches
* ============================================================================

* The including deck holds the trim pins of trim_pins.inc, drives CLK from
* vclk and feeds the output loads through vloadp and vloadn. A binary
* search finds the largest code whose full scale (IOUTP + IOUTN) stays at or
* below 2.00 mA, and the next code up is taken where it lies nearer. The
* code is left on the trim sources, and trim_ok tells the deck whether its
* full scale lies inside 2.00 mA +-2 %.

* Each full scale is read from a DC sweep of CLK from 0 to AVDD, never from a
* lone operating point. With CLK low every slave latch holds, and an operating
* point can leave it balanced, with both switches half on and the full scale
* far too low. Sweeping CLK up passes each master's defined state through.

* The pins are set with alter, never alterparam, because a reset would expand
* the whole netlist again. Every analysis makes a new plot, so each value that
* must outlive one is kept in a variable.
.csparam trim_supply = {vdd}
.csparam trim_clock_step = {vdd/2}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Untrimmed full scale at code 15
* ----------------------------------------------------------------------------
dc vclk 0 $&trim_supply $&trim_clock_step
let fs_sweep = 1000 * (i(vloadp) + i(vloadn))
let fs_now = fs_sweep[2]
set fs_untrimmed = "$&fs_now"

* ----------------------------------------------------------------------------
* Binary search, MSB first
* ----------------------------------------------------------------------------
set trim_code = 0
set trim_step = 16
set fs_below = 0
repeat 7
  if $trim_step ge 1
    let trial = $trim_code + $trim_step
  else
    let trial = $trim_code + 1
  end
  if trial le 31
    set trial_text = "$&trial"
    let level4 = trim_supply * floor(trial/16)
    let level3 = trim_supply * (floor(trial/8) - 2*floor(trial/16))
    let level2 = trim_supply * (floor(trial/4) - 2*floor(trial/8))
    let level1 = trim_supply * (floor(trial/2) - 2*floor(trial/4))
    let level0 = trim_supply * (trial - 2*floor(trial/2))
    alter vtrim4 dc = $&level4
    alter vtrim3 dc = $&level3
    alter vtrim2 dc = $&level2
    alter vtrim1 dc = $&level1
    alter vtrim0 dc = $&level0
    dc vclk 0 $&trim_supply $&trim_clock_step
    let fs_sweep = 1000 * (i(vloadp) + i(vloadn))
    let fs_now = fs_sweep[2]
    if $trim_step ge 1
      if fs_now le 2.0
        set trim_code = $trial_text
        set fs_below = "$&fs_now"
      end
    else
      if (fs_now - 2.0) lt (2.0 - $fs_below)
        set trim_code = $trial_text
      end
    end
  end
  let half_step = floor($trim_step / 2)
  set trim_step = "$&half_step"
end

* ----------------------------------------------------------------------------
* Settle on the chosen code
* ----------------------------------------------------------------------------
let chosen = $trim_code
let level4 = trim_supply * floor(chosen/16)
let level3 = trim_supply * (floor(chosen/8) - 2*floor(chosen/16))
let level2 = trim_supply * (floor(chosen/4) - 2*floor(chosen/8))
let level1 = trim_supply * (floor(chosen/2) - 2*floor(chosen/4))
let level0 = trim_supply * (chosen - 2*floor(chosen/2))
alter vtrim4 dc = $&level4
alter vtrim3 dc = $&level3
alter vtrim2 dc = $&level2
alter vtrim1 dc = $&level1
alter vtrim0 dc = $&level0
dc vclk 0 $&trim_supply $&trim_clock_step
let fs_sweep = 1000 * (i(vloadp) + i(vloadn))
let fs_now = fs_sweep[2]
set fs_trimmed = "$&fs_now"
set trim_ok = 0
if (fs_now ge 1.96) and (fs_now le 2.04)
  set trim_ok = 1
end
echo "trim_code = $trim_code"
echo "fs_untrimmed_ma = $fs_untrimmed"
echo "fs_ma = $fs_trimmed"
.endc
