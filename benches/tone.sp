* tone: whole macro converting a 128-sample coherent tone at bin 13

* ============================================================================
* tone.sp               bin-13 tone through the logic and the analog core
* ============================================================================

* Run by benches/trimmed.py, which finds the trim code first with trim.sp and
* sets trim_code here. Icarus runs once in a process, so this deck holds the
* transient alone.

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
vclk    clk_src 0 PULSE(0 {vdd} 0 50p 50p 1.2n 2.5n)
rclk    clk_src CLK 50
vrst    rst_src 0 PWL(0 0 3n 0 3.05n {vdd})
rrst    rst_src RST_N 1k
.include $ROOT/build/stimulus/tone_codes.inc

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
.save i(vavdd) v(AVDD) v(IOUTP) v(IOUTN)

* ----------------------------------------------------------------------------
* Transient and spectrum data
* ----------------------------------------------------------------------------
* Eight cycles of reset and pipeline fill, then 128 cycles kept. The reset
* synchronizer lets the first code in at edge 4, and it drives the cells from
* edge 6, so the record starts two cycles later, after a transition between
* two codes of the tone. The spectrum reads 32 points a clock period after
* linearize. The step is held to half that grid, because linearize joins the
* points with straight lines and longer steps across the output's settling
* read as noise (0.8 dB of SINAD at ss_1v62_m40).
.control
set num_threads=1
tran 78.125p 340n 20n 39.0625p
rusage traniter accept rejected trantime
meas tran supply_current avg i(vavdd) from=20n to=340n
let power = -1000 * supply_current * v(AVDD)[0]
echo "power_mw = $&power"
let vdiff = v(IOUTP) - v(IOUTN)
linearize vdiff
wrdata tone.dat vdiff
.endc

.end
