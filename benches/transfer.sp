* transfer: trimmed full scale, then INL and DNL from a clocked transient

* ============================================================================
* transfer.sp           static transfer of the DAC core from a transient
* ============================================================================

* The static bench's nested DC sweep cannot carry the master-slave hand-off of
* the cell flip-flops, so this deck clocks every code through them in a
* transient instead. It takes about 20 minutes a run, too long for the 33 runs
* of sign-off, and no row reads it.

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
.ic v(xdut.xarray.xflop0.s)=0 v(xdut.xarray.xflop0.sb)={vdd}
.ic v(xdut.xarray.xflop1.s)=0 v(xdut.xarray.xflop1.sb)={vdd}
.ic v(xdut.xarray.xflop2.s)=0 v(xdut.xarray.xflop2.sb)={vdd}
.ic v(xdut.xarray.xflop3.s)=0 v(xdut.xarray.xflop3.sb)={vdd}
.ic v(xdut.xarray.xflop4.s)=0 v(xdut.xarray.xflop4.sb)={vdd}
.ic v(xdut.xarray.xflop5.s)=0 v(xdut.xarray.xflop5.sb)={vdd}
.ic v(xdut.xarray.xflop6.s)=0 v(xdut.xarray.xflop6.sb)={vdd}
.ic v(xdut.xarray.xflop7.s)=0 v(xdut.xarray.xflop7.sb)={vdd}
.ic v(xdut.xarray.xflop8.s)=0 v(xdut.xarray.xflop8.sb)={vdd}
.ic v(xdut.xarray.xflop9.s)=0 v(xdut.xarray.xflop9.sb)={vdd}
.ic v(xdut.xarray.xflop10.s)=0 v(xdut.xarray.xflop10.sb)={vdd}
.ic v(xdut.xarray.xflop11.s)=0 v(xdut.xarray.xflop11.sb)={vdd}
.ic v(xdut.xarray.xflop12.s)=0 v(xdut.xarray.xflop12.sb)={vdd}
.ic v(xdut.xarray.xflop13.s)=0 v(xdut.xarray.xflop13.sb)={vdd}
.ic v(xdut.xarray.xflop14.s)=0 v(xdut.xarray.xflop14.sb)={vdd}
.ic v(xdut.xarray.xflop15.s)=0 v(xdut.xarray.xflop15.sb)={vdd}
.ic v(xdut.xarray.xflop16.s)=0 v(xdut.xarray.xflop16.sb)={vdd}
.ic v(xdut.xarray.xflop17.s)=0 v(xdut.xarray.xflop17.sb)={vdd}
.ic v(xdut.xarray.xflop18.s)=0 v(xdut.xarray.xflop18.sb)={vdd}

* saved vectors
.save i(vloadp) i(vloadn)
.save v(xdut.xarray.swp0) v(xdut.xarray.swn0)
.save v(xdut.xarray.swp1) v(xdut.xarray.swn1)
.save v(xdut.xarray.swp2) v(xdut.xarray.swn2)
.save v(xdut.xarray.swp3) v(xdut.xarray.swn3)
.save v(xdut.xarray.swp4) v(xdut.xarray.swn4)
.save v(xdut.xarray.swp5) v(xdut.xarray.swn5)
.save v(xdut.xarray.swp6) v(xdut.xarray.swn6)
.save v(xdut.xarray.swp7) v(xdut.xarray.swn7)
.save v(xdut.xarray.swp8) v(xdut.xarray.swn8)
.save v(xdut.xarray.swp9) v(xdut.xarray.swn9)
.save v(xdut.xarray.swp10) v(xdut.xarray.swn10)
.save v(xdut.xarray.swp11) v(xdut.xarray.swn11)
.save v(xdut.xarray.swp12) v(xdut.xarray.swn12)
.save v(xdut.xarray.swp13) v(xdut.xarray.swn13)
.save v(xdut.xarray.swp14) v(xdut.xarray.swn14)
.save v(xdut.xarray.swp15) v(xdut.xarray.swn15)
.save v(xdut.xarray.swp16) v(xdut.xarray.swn16)
.save v(xdut.xarray.swp17) v(xdut.xarray.swn17)
.save v(xdut.xarray.swp18) v(xdut.xarray.swn18)

* ----------------------------------------------------------------------------
* Transfer
* ----------------------------------------------------------------------------
* Code c is captured at the rising edge at 5 (c + 1) ns and read 0.1 ns before
* the next edge, so linearize with the 5 ns print step gives one row a code.
* The output settles to well below 0.01 LSB in that time.
.control
set num_threads=1
tran 5n 1.285u 9.9n 0.5n
linearize i(vloadp) i(vloadn) v(xdut.xarray.swp0) v(xdut.xarray.swn0) v(xdut.xarray.swp1) v(xdut.xarray.swn1) v(xdut.xarray.swp2) v(xdut.xarray.swn2) v(xdut.xarray.swp3) v(xdut.xarray.swn3) v(xdut.xarray.swp4) v(xdut.xarray.swn4) v(xdut.xarray.swp5) v(xdut.xarray.swn5) v(xdut.xarray.swp6) v(xdut.xarray.swn6) v(xdut.xarray.swp7) v(xdut.xarray.swn7) v(xdut.xarray.swp8) v(xdut.xarray.swn8) v(xdut.xarray.swp9) v(xdut.xarray.swn9) v(xdut.xarray.swp10) v(xdut.xarray.swn10) v(xdut.xarray.swp11) v(xdut.xarray.swn11) v(xdut.xarray.swp12) v(xdut.xarray.swn12) v(xdut.xarray.swp13) v(xdut.xarray.swn13) v(xdut.xarray.swp14) v(xdut.xarray.swn14) v(xdut.xarray.swp15) v(xdut.xarray.swn15) v(xdut.xarray.swp16) v(xdut.xarray.swn16) v(xdut.xarray.swp17) v(xdut.xarray.swn17) v(xdut.xarray.swp18) v(xdut.xarray.swn18)
let code = floor((time - 9.9e-9) / 5e-9 + 0.5)
let idiff = i(vloadp) - i(vloadn)

* every cell must hold the lines of the code it was read at
let wrong = 0 * code
let wrong = wrong + ((floor(code / 16) gt 0) ne (v(xdut.xarray.swp0) gt v(xdut.xarray.swn0)))
let wrong = wrong + ((floor(code / 16) gt 1) ne (v(xdut.xarray.swp1) gt v(xdut.xarray.swn1)))
let wrong = wrong + ((floor(code / 16) gt 2) ne (v(xdut.xarray.swp2) gt v(xdut.xarray.swn2)))
let wrong = wrong + ((floor(code / 16) gt 3) ne (v(xdut.xarray.swp3) gt v(xdut.xarray.swn3)))
let wrong = wrong + ((floor(code / 16) gt 4) ne (v(xdut.xarray.swp4) gt v(xdut.xarray.swn4)))
let wrong = wrong + ((floor(code / 16) gt 5) ne (v(xdut.xarray.swp5) gt v(xdut.xarray.swn5)))
let wrong = wrong + ((floor(code / 16) gt 6) ne (v(xdut.xarray.swp6) gt v(xdut.xarray.swn6)))
let wrong = wrong + ((floor(code / 16) gt 7) ne (v(xdut.xarray.swp7) gt v(xdut.xarray.swn7)))
let wrong = wrong + ((floor(code / 16) gt 8) ne (v(xdut.xarray.swp8) gt v(xdut.xarray.swn8)))
let wrong = wrong + ((floor(code / 16) gt 9) ne (v(xdut.xarray.swp9) gt v(xdut.xarray.swn9)))
let wrong = wrong + ((floor(code / 16) gt 10) ne (v(xdut.xarray.swp10) gt v(xdut.xarray.swn10)))
let wrong = wrong + ((floor(code / 16) gt 11) ne (v(xdut.xarray.swp11) gt v(xdut.xarray.swn11)))
let wrong = wrong + ((floor(code / 16) gt 12) ne (v(xdut.xarray.swp12) gt v(xdut.xarray.swn12)))
let wrong = wrong + ((floor(code / 16) gt 13) ne (v(xdut.xarray.swp13) gt v(xdut.xarray.swn13)))
let wrong = wrong + ((floor(code / 16) gt 14) ne (v(xdut.xarray.swp14) gt v(xdut.xarray.swn14)))
let wrong = wrong + (((floor(code / 1) - 2 * floor(code / 2)) gt 0.5) ne (v(xdut.xarray.swp15) gt v(xdut.xarray.swn15)))
let wrong = wrong + (((floor(code / 2) - 2 * floor(code / 4)) gt 0.5) ne (v(xdut.xarray.swp16) gt v(xdut.xarray.swn16)))
let wrong = wrong + (((floor(code / 4) - 2 * floor(code / 8)) gt 0.5) ne (v(xdut.xarray.swp17) gt v(xdut.xarray.swn17)))
let wrong = wrong + (((floor(code / 8) - 2 * floor(code / 16)) gt 0.5) ne (v(xdut.xarray.swp18) gt v(xdut.xarray.swn18)))
let wrong_count = mean(wrong) * length(wrong)
echo "cell_state_errors = $&wrong_count"
if wrong_count > 0
  echo "a cell does not hold its data line, transfer not written"
  quit 1
end
wrdata static.dat code idiff
.endc

.end
