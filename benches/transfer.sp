* transfer: trimmed full scale, then INL and DNL from a clocked transient

* ============================================================================
* transfer.sp           static transfer of the DAC core from a transient
* ============================================================================

* The static bench's nested DC sweep cannot carry the master-slave hand-off of
* the cell flip-flops, so this deck clocks every code through them in a
* transient instead. It takes about 20 minutes a run, too long for the 33 runs
* of sign-off, and no row reads it.

.include $ROOT/spice/msb_cell.spice
.include $ROOT/spice/lsb_cell.spice
.include $ROOT/spice/cell_array.spice
.include $ROOT/spice/csdac.spice

* ----------------------------------------------------------------------------
* Supply, reference and loads
* ----------------------------------------------------------------------------
vavdd   AVDD 0 {vdd}
vref    vref_src 0 0.4
rref    vref_src VREF 10k
vloadp  AVDD loadp 0
vloadn  AVDD loadn 0
rloadp  loadp IOUTP 50
rloadn  loadn IOUTN 50
cloadp  IOUTP AVDD 2p
cloadn  IOUTN AVDD 2p

* ----------------------------------------------------------------------------
* Clock and decoded codes
* ----------------------------------------------------------------------------
* Codes 0 to 255 rise one a 5 ns clock period. The nineteen data lines come
* from bench sources that decode each code, as the logic's output register
* would, half a period before the rising edge that captures it.
vclk    clk_src 0 PULSE(0 {vdd} 5n 50p 50p 2.45n 5n)
rclk    clk_src CLK 50
.include $ROOT/build/stimulus/static_codes.inc

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut    AVDD 0 CLK
+       L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+       TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN     csdac_core

.include $ROOT/benches/trim_pins.inc
.include $ROOT/benches/trim_search.inc

* KLU speeds up every transient step of the whole core.
.options klu

* ----------------------------------------------------------------------------
* Flip-flop states before the transient
* ----------------------------------------------------------------------------
* Every cell starts off, as code 0 asks, for the reason given in
* cells_off.inc.
.ic v(xdut.xarray.xmsb_r2c2.xflop.s)=0 v(xdut.xarray.xmsb_r2c2.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r1c2.xflop.s)=0 v(xdut.xarray.xmsb_r1c2.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r2c1.xflop.s)=0 v(xdut.xarray.xmsb_r2c1.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r0c0.xflop.s)=0 v(xdut.xarray.xmsb_r0c0.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r3c3.xflop.s)=0 v(xdut.xarray.xmsb_r3c3.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r0c3.xflop.s)=0 v(xdut.xarray.xmsb_r0c3.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r3c0.xflop.s)=0 v(xdut.xarray.xmsb_r3c0.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r1c0.xflop.s)=0 v(xdut.xarray.xmsb_r1c0.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r2c3.xflop.s)=0 v(xdut.xarray.xmsb_r2c3.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r1c3.xflop.s)=0 v(xdut.xarray.xmsb_r1c3.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r2c0.xflop.s)=0 v(xdut.xarray.xmsb_r2c0.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r0c1.xflop.s)=0 v(xdut.xarray.xmsb_r0c1.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r3c2.xflop.s)=0 v(xdut.xarray.xmsb_r3c2.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r0c2.xflop.s)=0 v(xdut.xarray.xmsb_r0c2.xflop.sb)={vdd}
.ic v(xdut.xarray.xmsb_r3c1.xflop.s)=0 v(xdut.xarray.xmsb_r3c1.xflop.sb)={vdd}
.ic v(xdut.xarray.xlsb1.xflop.s)=0 v(xdut.xarray.xlsb1.xflop.sb)={vdd}
.ic v(xdut.xarray.xlsb2.xflop.s)=0 v(xdut.xarray.xlsb2.xflop.sb)={vdd}
.ic v(xdut.xarray.xlsb4.xflop.s)=0 v(xdut.xarray.xlsb4.xflop.sb)={vdd}
.ic v(xdut.xarray.xlsb8.xflop.s)=0 v(xdut.xarray.xlsb8.xflop.sb)={vdd}

* saved vectors
.save i(vloadp) i(vloadn)
.save v(xdut.xarray.xmsb_r2c2.swp) v(xdut.xarray.xmsb_r2c2.swn)
.save v(xdut.xarray.xmsb_r1c2.swp) v(xdut.xarray.xmsb_r1c2.swn)
.save v(xdut.xarray.xmsb_r2c1.swp) v(xdut.xarray.xmsb_r2c1.swn)
.save v(xdut.xarray.xmsb_r0c0.swp) v(xdut.xarray.xmsb_r0c0.swn)
.save v(xdut.xarray.xmsb_r3c3.swp) v(xdut.xarray.xmsb_r3c3.swn)
.save v(xdut.xarray.xmsb_r0c3.swp) v(xdut.xarray.xmsb_r0c3.swn)
.save v(xdut.xarray.xmsb_r3c0.swp) v(xdut.xarray.xmsb_r3c0.swn)
.save v(xdut.xarray.xmsb_r1c0.swp) v(xdut.xarray.xmsb_r1c0.swn)
.save v(xdut.xarray.xmsb_r2c3.swp) v(xdut.xarray.xmsb_r2c3.swn)
.save v(xdut.xarray.xmsb_r1c3.swp) v(xdut.xarray.xmsb_r1c3.swn)
.save v(xdut.xarray.xmsb_r2c0.swp) v(xdut.xarray.xmsb_r2c0.swn)
.save v(xdut.xarray.xmsb_r0c1.swp) v(xdut.xarray.xmsb_r0c1.swn)
.save v(xdut.xarray.xmsb_r3c2.swp) v(xdut.xarray.xmsb_r3c2.swn)
.save v(xdut.xarray.xmsb_r0c2.swp) v(xdut.xarray.xmsb_r0c2.swn)
.save v(xdut.xarray.xmsb_r3c1.swp) v(xdut.xarray.xmsb_r3c1.swn)
.save v(xdut.xarray.xlsb1.swp) v(xdut.xarray.xlsb1.swn)
.save v(xdut.xarray.xlsb2.swp) v(xdut.xarray.xlsb2.swn)
.save v(xdut.xarray.xlsb4.swp) v(xdut.xarray.xlsb4.swn)
.save v(xdut.xarray.xlsb8.swp) v(xdut.xarray.xlsb8.swn)

* ----------------------------------------------------------------------------
* Transfer
* ----------------------------------------------------------------------------
* Code c is captured at the rising edge at 5 (c + 1) ns and read 0.1 ns before
* the next edge, so linearize with the 5 ns print step gives one row a code.
* The output settles to well below 0.01 LSB in that time.
.control
set num_threads=1
tran 5n 1.285u 9.9n 0.5n
linearize i(vloadp) i(vloadn) v(xdut.xarray.xmsb_r2c2.swp) v(xdut.xarray.xmsb_r2c2.swn) v(xdut.xarray.xmsb_r1c2.swp) v(xdut.xarray.xmsb_r1c2.swn) v(xdut.xarray.xmsb_r2c1.swp) v(xdut.xarray.xmsb_r2c1.swn) v(xdut.xarray.xmsb_r0c0.swp) v(xdut.xarray.xmsb_r0c0.swn) v(xdut.xarray.xmsb_r3c3.swp) v(xdut.xarray.xmsb_r3c3.swn) v(xdut.xarray.xmsb_r0c3.swp) v(xdut.xarray.xmsb_r0c3.swn) v(xdut.xarray.xmsb_r3c0.swp) v(xdut.xarray.xmsb_r3c0.swn) v(xdut.xarray.xmsb_r1c0.swp) v(xdut.xarray.xmsb_r1c0.swn) v(xdut.xarray.xmsb_r2c3.swp) v(xdut.xarray.xmsb_r2c3.swn) v(xdut.xarray.xmsb_r1c3.swp) v(xdut.xarray.xmsb_r1c3.swn) v(xdut.xarray.xmsb_r2c0.swp) v(xdut.xarray.xmsb_r2c0.swn) v(xdut.xarray.xmsb_r0c1.swp) v(xdut.xarray.xmsb_r0c1.swn) v(xdut.xarray.xmsb_r3c2.swp) v(xdut.xarray.xmsb_r3c2.swn) v(xdut.xarray.xmsb_r0c2.swp) v(xdut.xarray.xmsb_r0c2.swn) v(xdut.xarray.xmsb_r3c1.swp) v(xdut.xarray.xmsb_r3c1.swn) v(xdut.xarray.xlsb1.swp) v(xdut.xarray.xlsb1.swn) v(xdut.xarray.xlsb2.swp) v(xdut.xarray.xlsb2.swn) v(xdut.xarray.xlsb4.swp) v(xdut.xarray.xlsb4.swn) v(xdut.xarray.xlsb8.swp) v(xdut.xarray.xlsb8.swn)
let code = floor((time - 9.9e-9) / 5e-9 + 0.5)
let idiff = i(vloadp) - i(vloadn)

* every cell must hold the lines of the code it was read at
let wrong = 0 * code
let wrong = wrong + ((floor(code / 16) gt 0) ne (v(xdut.xarray.xmsb_r2c2.swp) gt v(xdut.xarray.xmsb_r2c2.swn)))
let wrong = wrong + ((floor(code / 16) gt 1) ne (v(xdut.xarray.xmsb_r1c2.swp) gt v(xdut.xarray.xmsb_r1c2.swn)))
let wrong = wrong + ((floor(code / 16) gt 2) ne (v(xdut.xarray.xmsb_r2c1.swp) gt v(xdut.xarray.xmsb_r2c1.swn)))
let wrong = wrong + ((floor(code / 16) gt 3) ne (v(xdut.xarray.xmsb_r0c0.swp) gt v(xdut.xarray.xmsb_r0c0.swn)))
let wrong = wrong + ((floor(code / 16) gt 4) ne (v(xdut.xarray.xmsb_r3c3.swp) gt v(xdut.xarray.xmsb_r3c3.swn)))
let wrong = wrong + ((floor(code / 16) gt 5) ne (v(xdut.xarray.xmsb_r0c3.swp) gt v(xdut.xarray.xmsb_r0c3.swn)))
let wrong = wrong + ((floor(code / 16) gt 6) ne (v(xdut.xarray.xmsb_r3c0.swp) gt v(xdut.xarray.xmsb_r3c0.swn)))
let wrong = wrong + ((floor(code / 16) gt 7) ne (v(xdut.xarray.xmsb_r1c0.swp) gt v(xdut.xarray.xmsb_r1c0.swn)))
let wrong = wrong + ((floor(code / 16) gt 8) ne (v(xdut.xarray.xmsb_r2c3.swp) gt v(xdut.xarray.xmsb_r2c3.swn)))
let wrong = wrong + ((floor(code / 16) gt 9) ne (v(xdut.xarray.xmsb_r1c3.swp) gt v(xdut.xarray.xmsb_r1c3.swn)))
let wrong = wrong + ((floor(code / 16) gt 10) ne (v(xdut.xarray.xmsb_r2c0.swp) gt v(xdut.xarray.xmsb_r2c0.swn)))
let wrong = wrong + ((floor(code / 16) gt 11) ne (v(xdut.xarray.xmsb_r0c1.swp) gt v(xdut.xarray.xmsb_r0c1.swn)))
let wrong = wrong + ((floor(code / 16) gt 12) ne (v(xdut.xarray.xmsb_r3c2.swp) gt v(xdut.xarray.xmsb_r3c2.swn)))
let wrong = wrong + ((floor(code / 16) gt 13) ne (v(xdut.xarray.xmsb_r0c2.swp) gt v(xdut.xarray.xmsb_r0c2.swn)))
let wrong = wrong + ((floor(code / 16) gt 14) ne (v(xdut.xarray.xmsb_r3c1.swp) gt v(xdut.xarray.xmsb_r3c1.swn)))
let wrong = wrong + (((floor(code / 1) - 2 * floor(code / 2)) gt 0.5) ne (v(xdut.xarray.xlsb1.swp) gt v(xdut.xarray.xlsb1.swn)))
let wrong = wrong + (((floor(code / 2) - 2 * floor(code / 4)) gt 0.5) ne (v(xdut.xarray.xlsb2.swp) gt v(xdut.xarray.xlsb2.swn)))
let wrong = wrong + (((floor(code / 4) - 2 * floor(code / 8)) gt 0.5) ne (v(xdut.xarray.xlsb4.swp) gt v(xdut.xarray.xlsb4.swn)))
let wrong = wrong + (((floor(code / 8) - 2 * floor(code / 16)) gt 0.5) ne (v(xdut.xarray.xlsb8.swp) gt v(xdut.xarray.xlsb8.swn)))
let wrong_count = mean(wrong) * length(wrong)
echo "cell_state_errors = $&wrong_count"
if wrong_count > 0
  echo "a cell does not hold its data line, transfer not written"
  quit 1
end
wrdata static.dat code idiff
.endc

.end
