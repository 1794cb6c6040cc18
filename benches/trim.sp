* trim: full-scale trim search of the analog core

* ============================================================================
* trim.sp               full scale before and after the trim search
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
* Clock and data held low
* ----------------------------------------------------------------------------
vclk    clk_src 0 0
rclk    clk_src CLK 50
rl0   L0   0 1k
rl1   L1   0 1k
rl2   L2   0 1k
rl3   L3   0 1k
rl4   L4   0 1k
rl5   L5   0 1k
rl6   L6   0 1k
rl7   L7   0 1k
rl8   L8   0 1k
rl9   L9   0 1k
rl10  L10  0 1k
rl11  L11  0 1k
rl12  L12  0 1k
rl13  L13  0 1k
rl14  L14  0 1k
rl15  L15  0 1k
rl16  L16  0 1k
rl17  L17  0 1k
rl18  L18  0 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut    AVDD 0 CLK
+       L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+       TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN     csdac_core

.include $ROOT/benches/trim_pins.inc
.include $ROOT/benches/trim_search.inc

.end
