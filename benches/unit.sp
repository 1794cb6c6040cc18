* unit: one-unit cell current of the current_array alone

* ============================================================================
* unit.sp               one-unit cell current for unit matching
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and loads
* ----------------------------------------------------------------------------
vavdd    AVDD     0        {vdd}
vmeasp   AVDD     loadp    0 ac 1
vmeasn   AVDD     loadn    0 ac 0
rloadp   loadp    IOUTP    50
rloadn   loadn    IOUTN    50

* ----------------------------------------------------------------------------
* VBN replica
* ----------------------------------------------------------------------------
* Sixteen devices of the unit source's size, each its own instance, so the
* replica's own mismatch adds a quarter of a unit's sigma to every cell
* rather than a whole one. They are kit devices, not unit_source instances,
* because every leaf that the deck instantiates must come from a layout.
ibn      AVDD     VBN      {16 * 7.843u}
xrn1      VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn2      VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn3      VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn4      VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn5      VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn6      VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn7      VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn8      VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn9      VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn10     VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn11     VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn12     VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn13     VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn14     VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn15     VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn16     VBN VBN 0 0  sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* VBC replica
* ----------------------------------------------------------------------------
* Diode of the unit cascode's size over a res_high_po shift, as in
* cascode_bias. The shift of about 0.3 V at the unit current sets the unit
* source near its saturation voltage plus 50 mV.
ibc      AVDD     VBC      7.843u
xrc      VBC VBC shift 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs      0 shift 0  sky130_fd_pr__res_high_po_1p41 L=170 mult=1 m=1

* ----------------------------------------------------------------------------
* Switch gates
* ----------------------------------------------------------------------------
* Cell 15 (one unit) steers to IOUTP, every other cell to IOUTN.
vhigh    high     0        {vdd}
rgp15    high     SWP15    1k
rgn15    0        SWN15    1k
rgp0     0 SWP0  1k
rgn0     high SWN0  1k
rgp1     0 SWP1  1k
rgn1     high SWN1  1k
rgp2     0 SWP2  1k
rgn2     high SWN2  1k
rgp3     0 SWP3  1k
rgn3     high SWN3  1k
rgp4     0 SWP4  1k
rgn4     high SWN4  1k
rgp5     0 SWP5  1k
rgn5     high SWN5  1k
rgp6     0 SWP6  1k
rgn6     high SWN6  1k
rgp7     0 SWP7  1k
rgn7     high SWN7  1k
rgp8     0 SWP8  1k
rgn8     high SWN8  1k
rgp9     0 SWP9  1k
rgn9     high SWN9  1k
rgp10    0 SWP10 1k
rgn10    high SWN10 1k
rgp11    0 SWP11 1k
rgn11    high SWN11 1k
rgp12    0 SWP12 1k
rgn12    high SWN12 1k
rgp13    0 SWP13 1k
rgn13    high SWN13 1k
rgp14    0 SWP14 1k
rgn14    high SWN14 1k
rgp16    0 SWP16 1k
rgn16    high SWN16 1k
rgp17    0 SWP17 1k
rgn17    high SWN17 1k
rgp18    0 SWP18 1k
rgn18    high SWN18 1k

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
xdut     0 VBN VBC IOUTP IOUTN
+        SWP0 SWN0 SWP1 SWN1 SWP2 SWN2 SWP3 SWN3 SWP4 SWN4 SWP5 SWN5
+        SWP6 SWN6 SWP7 SWN7 SWP8 SWN8 SWP9 SWN9 SWP10 SWN10 SWP11 SWN11
+        SWP12 SWN12 SWP13 SWN13 SWP14 SWN14 SWP15 SWN15 SWP16 SWN16
+        SWP17 SWN17 SWP18 SWN18  current_array

.control
set num_threads=1
op
let current_ua = i(vmeasp) * 1e6
let full_ua = i(vmeasn) * 1e6
let vbn_v = v(VBN)
let vbc_v = v(VBC)
let shift_v = v(shift)
print current_ua full_ua vbn_v vbc_v shift_v

* Output capacitance at 100 MHz, each output driven in turn through its
* 50 ohm load while the other sits at AC ground
ac lin 1 100meg 100meg
let zp = -1 / i(vmeasp) - 50
let cout_p_ff = imag(1 / zp) / (2 * pi * 100e6) * 1e15
print cout_p_ff
alter @vmeasp[acmag] = 0
alter @vmeasn[acmag] = 1
ac lin 1 100meg 100meg
let zn = -1 / i(vmeasn) - 50
let cout_n_ff = imag(1 / zn) / (2 * pi * 100e6) * 1e15
print cout_n_ff
.endc

.end
