* step: full-scale steps up and down from the clock edge

* ============================================================================
* step.sp               full-scale settling from the clock edge at the pin
* ============================================================================

* Run by benches/trimmed.py, which finds the trim code first with trim.sp and
* runs this deck once at the least and once at the greatest logic delay.
* Icarus runs once in a process, so each run holds one transient.

.include $ROOT/spice/logic_cosim.spice
.include $ROOT/spice/cell_array.spice
.include $ROOT/spice/csdac.spice

* Transient tolerances. XSPICE devices pull trtol down to 1 for the whole
* circuit, and xtrtol restores the usual 7. The project's reltol of 1e-4
* serves the static benches; 1e-3 here halves the time points and leaves
* SFDR and settling as they were (see Transient settings of the tone and
* step benches, section 3).
.options xtrtol=7 reltol=1e-3

* ----------------------------------------------------------------------------
* Supplies, reference and loads
* ----------------------------------------------------------------------------
vavdd   AVDD 0 {vdd}
vdvdd   DVDD 0 {vdd}
vref    vref_src 0 0.4
rref    vref_src VREF 10k
vloadp  AVDD loadp 0
vloadn  AVDD loadn 0
rloadp  loadp IOUTP 50
rloadn  loadn IOUTN 50
cloadp  IOUTP AVDD 2p
cloadn  IOUTN AVDD 2p

* ----------------------------------------------------------------------------
* Clock, reset and codes
* ----------------------------------------------------------------------------
* The reset synchronizer lets the first code in at edge 4, so the cells hold
* code 0 from edge 6. Code 255 is sampled at rising edge 6 and reaches the
* cells at edge 8 (20 ns); code 0 follows at edge 10 and reaches them at
* edge 12 (30 ns).
vclk    clk_src 0 PULSE(0 {vdd} 0 50p 50p 1.2n 2.5n)
rclk    clk_src CLK 50
vrst    rst_src 0 PWL(0 0 3n 0 3.05n {vdd})
rrst    rst_src RST_N 1k
.include $ROOT/build/stimulus/step_codes.inc

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut    AVDD 0 DVDD 0 CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+       TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN     csdac

.include $ROOT/benches/trim_pins.inc

* KLU with a 1e15 ohm shunt from every node to ground. Without the shunt KLU
* stalls in the transient of the extracted array, and Sparse takes about 60 %
* longer an iteration and, at tt_1v80_27, true gmin stepping for the
* operating point (doc/trtol.md, section 5).
.options klu rshunt=1e15
.include $ROOT/benches/cells_off.inc

* saved vectors
.save v(AVDD) v(CLK) v(IOUTP) v(IOUTN) i(vloadp) i(vloadn)

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------
* The settling instant is the last crossing of the half-LSB band, found by
* interpolation between time points, so the step size bounds the waveform
* error and not the time resolution.
.control
set num_threads=1
tran 10p 35n 17n 20p
rusage traniter accept rejected trantime
let vdiff = v(IOUTP) - v(IOUTN)
let half = v(AVDD)[0] / 2

* waveform for the datasheet; trimmed.py renames it after each run
wrdata step.dat vdiff v(CLK) v(AVDD)

* clock edges at the pin that load 255 and 0 into the cells
let edge_up = -1
let edge_down = -1
let edge_before = -1
meas tran edge_up when v(CLK)=half rise=1 from=19.5n
meas tran edge_down when v(CLK)=half rise=1 from=29.5n
meas tran edge_before when v(CLK)=half rise=1 from=17n
if edge_up < 0 | edge_down < 0 | edge_before < 0
  echo "error: a clock edge was not found"
  quit 1
end
let high_value = 1e9
let low_value = 1e9
let start_value = 1e9
meas tran high_value find vdiff at=29.9n
meas tran low_value find vdiff at=34.9n
meas tran start_value find vdiff at=19.9n
if high_value > 1e8 | low_value > 1e8 | start_value > 1e8
  echo "error: an output level was not found"
  quit 1
end
let half_lsb = 0.5 * abs(high_value - low_value) / 255

* last crossing of the half-LSB band after each edge
let error_up = abs(vdiff - high_value)
let error_down = abs(vdiff - low_value)
let cross_up = -1
let cross_down = -1
meas tran cross_up when error_up=half_lsb cross=last from=$&edge_up to=29.9n
meas tran cross_down when error_down=half_lsb cross=last from=$&edge_down to=34.9n
if cross_up < 0 | cross_down < 0
  echo "error: a step never left or never reached the half-LSB band"
  quit 1
end
let settle_up = 1e9 * (cross_up - edge_up)
let settle_down = 1e9 * (cross_down - edge_down)
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"

* each output alone, against half of its own code step: the last crossing
* of that band after each edge, the latest of the four
let ipos = i(vloadp)
let ineg = i(vloadn)
let ipos_high = 1e9
let ipos_low = 1e9
let ineg_high = 1e9
let ineg_low = 1e9
meas tran ipos_high find ipos at=29.9n
meas tran ipos_low find ipos at=34.9n
meas tran ineg_high find ineg at=29.9n
meas tran ineg_low find ineg at=34.9n
if ipos_high > 1e8 | ipos_low > 1e8 | ineg_high > 1e8 | ineg_low > 1e8
  echo "error: an output current was not found"
  quit 1
end
let half_pos = 0.5 * abs(ipos_high - ipos_low) / 255
let half_neg = 0.5 * abs(ineg_high - ineg_low) / 255
let error_pos_up = abs(ipos - ipos_high)
let error_pos_down = abs(ipos - ipos_low)
let error_neg_up = abs(ineg - ineg_high)
let error_neg_down = abs(ineg - ineg_low)
let cross_pos_up = -1
let cross_pos_down = -1
let cross_neg_up = -1
let cross_neg_down = -1
meas tran cross_pos_up when error_pos_up=half_pos cross=last from=$&edge_up to=29.9n
meas tran cross_pos_down when error_pos_down=half_pos cross=last from=$&edge_down to=34.9n
meas tran cross_neg_up when error_neg_up=half_neg cross=last from=$&edge_up to=29.9n
meas tran cross_neg_down when error_neg_down=half_neg cross=last from=$&edge_down to=34.9n
if cross_pos_up < 0 | cross_pos_down < 0 | cross_neg_up < 0 | cross_neg_down < 0
  echo "error: an output never left or never reached its half-LSB band"
  quit 1
end
let alone_pos_up = cross_pos_up - edge_up
let alone_pos_down = cross_pos_down - edge_down
let alone_neg_up = cross_neg_up - edge_up
let alone_neg_down = cross_neg_down - edge_down
compose alone values $&alone_pos_up $&alone_pos_down $&alone_neg_up $&alone_neg_down
let settle_outputs = 1e9 * vecmax(alone)
echo "settle_outputs_ns = $&settle_outputs"

* the output must hold its old code until the capturing edge
let window_early = (time ge edge_before) * (time le edge_up)
let early = vecmax(window_early * abs(vdiff - start_value)) / (2 * half_lsb)
echo "early_move_lsb = $&early"
.endc

.end
