* static: trimmed full scale, then INL and DNL from one nested DC sweep

* ============================================================================
* static.sp             trim search and static transfer of the DAC core
* ============================================================================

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
* Clock and decoded code
* ----------------------------------------------------------------------------
* The swept code is a voltage (1 V a code); the sources below decode it into
* the nineteen data lines, as the logic's output register would.
vclk    clk_src 0 0
rclk    clk_src CLK 50
vcode   code 0 0
bl0  l0_src 0 V = (V(code) > 15.5) ? {vdd} : 0
bl1  l1_src 0 V = (V(code) > 31.5) ? {vdd} : 0
bl2  l2_src 0 V = (V(code) > 47.5) ? {vdd} : 0
bl3  l3_src 0 V = (V(code) > 63.5) ? {vdd} : 0
bl4  l4_src 0 V = (V(code) > 79.5) ? {vdd} : 0
bl5  l5_src 0 V = (V(code) > 95.5) ? {vdd} : 0
bl6  l6_src 0 V = (V(code) > 111.5) ? {vdd} : 0
bl7  l7_src 0 V = (V(code) > 127.5) ? {vdd} : 0
bl8  l8_src 0 V = (V(code) > 143.5) ? {vdd} : 0
bl9  l9_src 0 V = (V(code) > 159.5) ? {vdd} : 0
bl10 l10_src 0 V = (V(code) > 175.5) ? {vdd} : 0
bl11 l11_src 0 V = (V(code) > 191.5) ? {vdd} : 0
bl12 l12_src 0 V = (V(code) > 207.5) ? {vdd} : 0
bl13 l13_src 0 V = (V(code) > 223.5) ? {vdd} : 0
bl14 l14_src 0 V = (V(code) > 239.5) ? {vdd} : 0
bl15 l15_src 0 V = {vdd} * (floor(V(code)/1 + 1e-3) - 2*floor(V(code)/2 + 1e-3))
bl16 l16_src 0 V = {vdd} * (floor(V(code)/2 + 1e-3) - 2*floor(V(code)/4 + 1e-3))
bl17 l17_src 0 V = {vdd} * (floor(V(code)/4 + 1e-3) - 2*floor(V(code)/8 + 1e-3))
bl18 l18_src 0 V = {vdd} * (floor(V(code)/8 + 1e-3) - 2*floor(V(code)/16 + 1e-3))
rl0  l0_src L0 1k
rl1  l1_src L1 1k
rl2  l2_src L2 1k
rl3  l3_src L3 1k
rl4  l4_src L4 1k
rl5  l5_src L5 1k
rl6  l6_src L6 1k
rl7  l7_src L7 1k
rl8  l8_src L8 1k
rl9  l9_src L9 1k
rl10 l10_src L10 1k
rl11 l11_src L11 1k
rl12 l12_src L12 1k
rl13 l13_src L13 1k
rl14 l14_src L14 1k
rl15 l15_src L15 1k
rl16 l16_src L16 1k
rl17 l17_src L17 1k
rl18 l18_src L18 1k
* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut    AVDD 0 CLK
+       L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+       TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN     csdac_core

.include $ROOT/benches/trim_pins.inc
.include $ROOT/benches/trim_search.inc

* saved vectors
.save i(vloadp) i(vloadn) v(code) v(clk)
.save v(l0_src) v(l1_src) v(l2_src) v(l3_src) v(l4_src) v(l5_src) v(l6_src) v(l7_src) v(l8_src) v(l9_src) v(l10_src) v(l11_src) v(l12_src) v(l13_src) v(l14_src) v(l15_src) v(l16_src) v(l17_src) v(l18_src)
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
* CLK is the inner sweep, so every flip-flop takes its code through master and
* slave, and each point starts from the last one's solution. CLK takes two
* points a code, and the Sparse solver is kept: with KLU most points fall
* back to gmin stepping, which can leave a holding latch balanced.
.csparam vdd_value = {vdd}

.control
set num_threads=1
let clk_step = vdd_value

* The first four codes are swept alone, so that a hand-off that fails shows
* at once instead of after the whole transfer.
set transfer_ok = 1
foreach last_code 3 255
  if $transfer_ok = 1
    dc vclk 0 $&vdd_value $&clk_step vcode 0 $last_code 1
    let idiff = i(vloadp) - i(vloadn)

    * every cell must hold its line once CLK is high
    let half = vdd_value / 2
    let latched = v(clk) gt (0.99 * vdd_value)
    let wrong = 0 * latched
    let wrong = wrong + latched * ((v(l0_src) gt half) ne (v(xdut.xarray.swp0) gt v(xdut.xarray.swn0)))
    let wrong = wrong + latched * ((v(l1_src) gt half) ne (v(xdut.xarray.swp1) gt v(xdut.xarray.swn1)))
    let wrong = wrong + latched * ((v(l2_src) gt half) ne (v(xdut.xarray.swp2) gt v(xdut.xarray.swn2)))
    let wrong = wrong + latched * ((v(l3_src) gt half) ne (v(xdut.xarray.swp3) gt v(xdut.xarray.swn3)))
    let wrong = wrong + latched * ((v(l4_src) gt half) ne (v(xdut.xarray.swp4) gt v(xdut.xarray.swn4)))
    let wrong = wrong + latched * ((v(l5_src) gt half) ne (v(xdut.xarray.swp5) gt v(xdut.xarray.swn5)))
    let wrong = wrong + latched * ((v(l6_src) gt half) ne (v(xdut.xarray.swp6) gt v(xdut.xarray.swn6)))
    let wrong = wrong + latched * ((v(l7_src) gt half) ne (v(xdut.xarray.swp7) gt v(xdut.xarray.swn7)))
    let wrong = wrong + latched * ((v(l8_src) gt half) ne (v(xdut.xarray.swp8) gt v(xdut.xarray.swn8)))
    let wrong = wrong + latched * ((v(l9_src) gt half) ne (v(xdut.xarray.swp9) gt v(xdut.xarray.swn9)))
    let wrong = wrong + latched * ((v(l10_src) gt half) ne (v(xdut.xarray.swp10) gt v(xdut.xarray.swn10)))
    let wrong = wrong + latched * ((v(l11_src) gt half) ne (v(xdut.xarray.swp11) gt v(xdut.xarray.swn11)))
    let wrong = wrong + latched * ((v(l12_src) gt half) ne (v(xdut.xarray.swp12) gt v(xdut.xarray.swn12)))
    let wrong = wrong + latched * ((v(l13_src) gt half) ne (v(xdut.xarray.swp13) gt v(xdut.xarray.swn13)))
    let wrong = wrong + latched * ((v(l14_src) gt half) ne (v(xdut.xarray.swp14) gt v(xdut.xarray.swn14)))
    let wrong = wrong + latched * ((v(l15_src) gt half) ne (v(xdut.xarray.swp15) gt v(xdut.xarray.swn15)))
    let wrong = wrong + latched * ((v(l16_src) gt half) ne (v(xdut.xarray.swp16) gt v(xdut.xarray.swn16)))
    let wrong = wrong + latched * ((v(l17_src) gt half) ne (v(xdut.xarray.swp17) gt v(xdut.xarray.swn17)))
    let wrong = wrong + latched * ((v(l18_src) gt half) ne (v(xdut.xarray.swp18) gt v(xdut.xarray.swn18)))
    let wrong_count = mean(wrong) * length(wrong)
    echo "cell_state_errors = $&wrong_count"
    if wrong_count > 0
      set transfer_ok = 0
      echo "cells do not hold their data lines after CLK rises, transfer not written"
    end
  end
end
if $transfer_ok = 1
  wrdata static.dat code idiff
end
.endc

.end
