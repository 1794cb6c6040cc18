* ============================================================================
* static_sweep.inc      DC bench of the core, clock ramp and trim search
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
* Step and phase of the swept index
* ----------------------------------------------------------------------------
* vsweep is the only source that a transfer sweeps. Its index runs through
* static_points points for each step (a cell state or a code). CLK falls to
* 0, the data lines take the new step two points later, and CLK then rises
* in fine steps through the clock buffer's threshold. The DC predictor
* extrapolates every node from the last two points, so each change is
* followed by two points without one, and the clock never moves by more than
* a small step where the flip-flops turn over.
*
*   phase            CLK                       lines
*   0, 1             0                         previous step
*   2, 3, 4          0                         this step
*   5                clk_low / 2
*   6 .. 6+F         clk_low .. clk_high       (F = clk_fine_points)
*   7+F              (clk_high + AVDD) / 2
*   8+F, 9+F         AVDD                      read at 9+F
*
* The sweep starts with step -1, which sets every line high and is never
* read. Every flip-flop then turns over before step 0, because the operating
* point at the first point of an analysis can leave a master wrong (every
* cell of step 0 read on at tt_1v80_27 without this step).
.param clk_low         = {0.38*vdd}
.param clk_high        = {0.52*vdd}
.param clk_fine_points = 24
.param static_points   = {clk_fine_points + 10}

vsweep  sweep 0 0
vmode   mode 0 0
bphase  phase 0 V = V(sweep) - {static_points}*floor(V(sweep)/{static_points} + 1e-6)
bstep   stepnum 0 V = max(floor((V(sweep) - 2)/{static_points} + 1e-6), 0) - 1

* CLK is the decoded ramp plus vclk, which the trim search sweeps while
* vsweep rests at 0.
bramp   clk_ramp 0 V = pwl(V(phase), 0,0, 4,0, 5,{clk_low/2}, 6,{clk_low},
+                         {6+clk_fine_points},{clk_high},
+                         {7+clk_fine_points},{(clk_high+vdd)/2},
+                         {8+clk_fine_points},{vdd}, {9+clk_fine_points},{vdd})
bclk    clk_dec 0 V = (V(mode) > 1.5) && (V(sweep) > {static_points - 0.5}) ? {vdd} : V(clk_ramp)

* With vmode at 2 the trim search reads every trim code: CLK rises once as
* in step -1 and stays at AVDD while the code steps from 0 to 31, three
* points a code.
btsweep trim_sweep 0 V = (V(mode) > 1.5) && (V(sweep) > {static_points - 0.5}) ?
+                         floor((V(sweep) - {static_points})/3 + 1e-6) + 1 : 0
vclk    clk_src clk_dec 0
rclk    clk_src CLK 50

* ----------------------------------------------------------------------------
* Data lines
* ----------------------------------------------------------------------------
* With vmode at 0 the step is a cell state: 0 has every cell off and state k
* turns on line k-1 alone. With vmode at 1 the step is a code, decoded as
* the logic's output register would: L0..L14 thermometer, L15..L18 binary.
bl0  line0  0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 15.5)  : (abs(V(stepnum) - 1) < 0.5)))
bl1  line1  0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 31.5)  : (abs(V(stepnum) - 2) < 0.5)))
bl2  line2  0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 47.5)  : (abs(V(stepnum) - 3) < 0.5)))
bl3  line3  0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 63.5)  : (abs(V(stepnum) - 4) < 0.5)))
bl4  line4  0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 79.5)  : (abs(V(stepnum) - 5) < 0.5)))
bl5  line5  0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 95.5)  : (abs(V(stepnum) - 6) < 0.5)))
bl6  line6  0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 111.5) : (abs(V(stepnum) - 7) < 0.5)))
bl7  line7  0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 127.5) : (abs(V(stepnum) - 8) < 0.5)))
bl8  line8  0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 143.5) : (abs(V(stepnum) - 9) < 0.5)))
bl9  line9  0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 159.5) : (abs(V(stepnum) - 10) < 0.5)))
bl10 line10 0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 175.5) : (abs(V(stepnum) - 11) < 0.5)))
bl11 line11 0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 191.5) : (abs(V(stepnum) - 12) < 0.5)))
bl12 line12 0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 207.5) : (abs(V(stepnum) - 13) < 0.5)))
bl13 line13 0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 223.5) : (abs(V(stepnum) - 14) < 0.5)))
bl14 line14 0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (V(stepnum) > 239.5) : (abs(V(stepnum) - 15) < 0.5)))
bl15 line15 0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (floor(V(stepnum)/1 + 1e-3) - 2*floor(V(stepnum)/2 + 1e-3))
+                                         : (abs(V(stepnum) - 16) < 0.5)))
bl16 line16 0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (floor(V(stepnum)/2 + 1e-3) - 2*floor(V(stepnum)/4 + 1e-3))
+                                         : (abs(V(stepnum) - 17) < 0.5)))
bl17 line17 0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (floor(V(stepnum)/4 + 1e-3) - 2*floor(V(stepnum)/8 + 1e-3))
+                                         : (abs(V(stepnum) - 18) < 0.5)))
bl18 line18 0 V = {vdd} * ((V(stepnum) < -0.5) || (V(mode) > 1.5) ? 1 : (V(mode) > 0.5 ? (floor(V(stepnum)/8 + 1e-3) - 2*floor(V(stepnum)/16 + 1e-3))
+                                         : (abs(V(stepnum) - 19) < 0.5)))
rl0  line0  L0  1k
rl1  line1  L1  1k
rl2  line2  L2  1k
rl3  line3  L3  1k
rl4  line4  L4  1k
rl5  line5  L5  1k
rl6  line6  L6  1k
rl7  line7  L7  1k
rl8  line8  L8  1k
rl9  line9  L9  1k
rl10 line10 L10 1k
rl11 line11 L11 1k
rl12 line12 L12 1k
rl13 line13 L13 1k
rl14 line14 L14 1k
rl15 line15 L15 1k
rl16 line16 L16 1k
rl17 line17 L17 1k
rl18 line18 L18 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut    AVDD 0 CLK
+       L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18
+       TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUTP IOUTN     csdac_core

.include $ROOT/benches/trim_pins.inc

* ----------------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------------
* Sparse, because KLU failed to continue points of the clock ramp at every
* corner, and each such point restarts from junction defaults. itl2 is raised
* from 50 so that a point that moves the flip-flops converges without a
* restart. The first point of an analysis costs most of a run: above 1.7 V it
* goes straight to source stepping, because gmin stepping fails there first,
* and at 1.62 V dynamic gmin stepping is the faster.
.options sparse itl2=400

* saved vectors
* The trim search saves the loads and the switch gates.
.save v(stepnum) v(phase) v(clk) v(xdut.ck)
.save v(line0) v(line1) v(line2) v(line3) v(line4) v(line5) v(line6)
.save v(line7) v(line8) v(line9) v(line10) v(line11) v(line12)
.save v(line13) v(line14) v(line15) v(line16) v(line17) v(line18)

.csparam sweep_supply = {vdd}
.csparam sweep_points = {static_points}

.control
set trim_sweep_first = "$&sweep_points"
if sweep_supply > 1.7
  option noopiter
  option gminsteps=0
end
.endc

.include $ROOT/benches/trim_search.inc
