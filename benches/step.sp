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

.options xtrtol=7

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
* Code 255 is sampled at rising edge 8 and reaches the cells at edge 10
* (25 ns); code 0 follows at edge 16 and reaches them at edge 18 (45 ns).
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

* KLU speeds up every transient step of the whole macro.
.options klu
.include $ROOT/benches/cells_off.inc

* saved vectors
.save i(vloadp) i(vloadn) v(AVDD) v(CLK) v(IOUTP) v(IOUTN)

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 60n 15n 10p
let vdiff = v(IOUTP) - v(IOUTN)
let half = v(AVDD)[0] / 2

* clock edges at the pin that load 255 and 0 into the cells
meas tran edge_up when v(CLK)=half rise=1 from=24.5n
meas tran edge_down when v(CLK)=half rise=1 from=44.5n
meas tran edge_before when v(CLK)=half rise=1 from=22n
meas tran high_value find vdiff at=44.9n
meas tran low_value find vdiff at=59.9n
meas tran start_value find vdiff at=24.9n
let half_lsb = 0.5 * abs(high_value - low_value) / 255

* last instant outside half an LSB after each edge
let window_up = (time ge edge_up) * (time le 44.9n)
let window_down = (time ge edge_down) * (time le 59.9n)
let out_up = window_up * (abs(vdiff - high_value) gt half_lsb)
let out_down = window_down * (abs(vdiff - low_value) gt half_lsb)
let settle_up = 1e9 * (vecmax(time * out_up) - edge_up)
let settle_down = 1e9 * (vecmax(time * out_down) - edge_down)
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"

* the output must hold its old code until the capturing edge
let window_early = (time ge edge_before) * (time le edge_up)
let early = vecmax(window_early * abs(vdiff - start_value)) / (2 * half_lsb)
echo "early_move_lsb = $&early"
.endc

.end
