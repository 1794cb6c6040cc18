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
* Blocks and phases of the swept index
* ----------------------------------------------------------------------------
* vsweep is the only source that an analysis sweeps. Its index runs through
* blocks of static_points points, and the bench sources decode the block into
* a step (cell state, code or trim code), the data lines, the trim pins and
* CLK. Every change of the lines or the trim code is ramped over four points
* while CLK is 0, where a restarted point cannot disturb a held state,
* because every master is transparent and the next clock ramp recaptures
* every slave. The DC predictor extrapolates every node from the last two
* points, so each ramp is followed by two points without a change, and CLK
* then rises in fine steps through the clock buffer's threshold.
*
*   phase            CLK                       lines and trim code
*   0, 1             0                         previous block
*   2 .. 5           0                         ramp to this block
*   6, 7             0                         this block
*   8                clk_low / 2
*   9 .. 9+F         clk_low .. clk_high       (F = clk_fine_points)
*   10+F             (clk_high + AVDD) / 2
*
* clk_low and clk_high lie clk_half either side of clk_center.
*   11+F, 12+F       AVDD                      read at 12+F
*
* vmode selects the meaning of a block:
*
*   vmode   block 0            block b > 0
*   0       every line high    cell state b-1 (0 every cell off, k+1 line k)
*   1       every line high    code b-1, decoded as the output register does
*   2       trim code slot 0   trim code slot b, every line high
*   3       every line high    cell state of slot b-1
*   4       every line high    code of slot b-1
*
* Block 0 of a state or code sweep is never read. Every flip-flop turns over
* in it, because the operating point at the first point of an analysis can
* leave a master wrong (every cell of state 0 read on at tt_1v80_27 without
* this block). The slots vslot0 to vslot7 list the trim codes to read and
* the states or codes to sweep again.
.param clk_fine_points = 24
.param static_points   = {clk_fine_points + 13}
.param static_slots    = 8

vsweep  sweep 0 0
vmode   mode  0 0
vslot0  slot0 0 0
vslot1  slot1 0 0
vslot2  slot2 0 0
vslot3  slot3 0 0
vslot4  slot4 0 0
vslot5  slot5 0 0
vslot6  slot6 0 0
vslot7  slot7 0 0

bblock  block 0 V = floor(V(sweep)/{static_points} + 1e-6)
bphase  phase 0 V = V(sweep) - {static_points}*V(block)
bblend  blend 0 V = min(max((V(phase) - 1)/4, 0), 1)

* slot of this block and of the previous one
.func slot_pick(n, k, s) = s*(abs(n - k) < 0.5)
.func slot_at(n) = (n > -0.5)*(n < 7.5)*(1 + slot_pick(n, 0, V(slot0)) + slot_pick(n, 1, V(slot1)) + slot_pick(n, 2, V(slot2)) + slot_pick(n, 3, V(slot3)) + slot_pick(n, 4, V(slot4)) + slot_pick(n, 5, V(slot5)) + slot_pick(n, 6, V(slot6)) + slot_pick(n, 7, V(slot7))) - 1
bslot   slot_now  0 V = slot_at(V(mode) > 1.5 && V(mode) < 2.5 ? V(block) : V(block) - 1)
bslotp  slot_prev 0 V = slot_at(V(mode) > 1.5 && V(mode) < 2.5 ? V(block) - 1 : V(block) - 2)

* step of this block and of the previous one, -1 for every line high
bstep   stepnum  0 V = V(mode) < 1.5 ? V(block) - 1 : V(mode) < 2.5 ? -1 :
+                      (V(block) < 0.5 ? -1 : V(slot_now))
bstepp  stepprev 0 V = V(mode) < 1.5 ? max(V(block) - 2, -1) : V(mode) < 2.5 ? -1 :
+                      (V(block) < 1.5 ? -1 : V(slot_prev))

* The fine steps span clk_center +- clk_half. The trim search starts with a
* wide span and then centres a narrow one on the clock buffer's threshold.
vclkc   clk_center 0 {0.45*vdd}
vclkh   clk_half   0 {0.07*vdd}
bfine   clk_fine 0 V = V(clk_center) + V(clk_half)*(2*min(max((V(phase) - 9)/{clk_fine_points}, 0), 1) - 1)
bramp   clk_ramp 0 V = (V(phase) > 7.5)*(V(phase) < 8.5)*(V(clk_center) - V(clk_half))/2
+                    + (V(phase) > 8.5)*(V(phase) < {9.5+clk_fine_points})*V(clk_fine)
+                    + (V(phase) > {9.5+clk_fine_points})*(V(phase) < {10.5+clk_fine_points})*(V(clk_center) + V(clk_half) + {vdd})/2
+                    + (V(phase) > {10.5+clk_fine_points})*{vdd}

* CLK is the decoded ramp plus vclk, which stays at 0 here.
vclk    clk_src clk_ramp 0
rclk    clk_src CLK 50

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------
* With vmode at 2 the code ramps from the previous block's slot to this
* block's one. Otherwise trim_sweep rests at 0 and vtrim sets the code.
btsweep trim_sweep 0 V = V(mode) > 1.5 && V(mode) < 2.5 ? V(slot_now) + 1 : 0
btback  trim_back  0 V = V(mode) > 1.5 && V(mode) < 2.5 && V(block) > 0.5 ? V(slot_prev) + 1 : 0
btmix   trim_mix   0 V = V(mode) > 1.5 && V(mode) < 2.5 && V(block) > 0.5 ? 1 - V(blend) : 0

* ----------------------------------------------------------------------------
* Data lines
* ----------------------------------------------------------------------------
* A code turns on L0..L14 as a thermometer and L15..L18 as binary bits.
.func state_level(s, k) = (s < -0.5) + (s > -0.5)*(abs(s - k - 1) < 0.5)
.func code_level(s, k, w) = (s < -0.5) + (s > -0.5)*((k < 14.5)*(s > 16*k + 15.5) + (k > 14.5)*(floor(s/w + 1e-3) - 2*floor(s/(2*w) + 1e-3)))
.func code_mode(m) = (m > 0.5)*(m < 1.5) + (m > 3.5)
.func line_level(m, s, k, w) = code_mode(m)*code_level(s, k, w) + (1 - code_mode(m))*state_level(s, k)
.func blend_level(m, a, b, f, k, w) = line_level(m, a, k, w) + f*(line_level(m, b, k, w) - line_level(m, a, k, w))
bl0    line0  0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend),  0, 1)
bl1    line1  0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend),  1, 1)
bl2    line2  0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend),  2, 1)
bl3    line3  0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend),  3, 1)
bl4    line4  0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend),  4, 1)
bl5    line5  0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend),  5, 1)
bl6    line6  0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend),  6, 1)
bl7    line7  0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend),  7, 1)
bl8    line8  0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend),  8, 1)
bl9    line9  0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend),  9, 1)
bl10   line10 0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend), 10, 1)
bl11   line11 0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend), 11, 1)
bl12   line12 0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend), 12, 1)
bl13   line13 0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend), 13, 1)
bl14   line14 0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend), 14, 1)
bl15   line15 0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend), 15, 1)
bl16   line16 0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend), 16, 2)
bl17   line17 0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend), 17, 4)
bl18   line18 0 V = {vdd} * blend_level(V(mode), V(stepprev), V(stepnum), V(blend), 18, 8)
rl0    line0  L0  1k
rl1    line1  L1  1k
rl2    line2  L2  1k
rl3    line3  L3  1k
rl4    line4  L4  1k
rl5    line5  L5  1k
rl6    line6  L6  1k
rl7    line7  L7  1k
rl8    line8  L8  1k
rl9    line9  L9  1k
rl10   line10 L10 1k
rl11   line11 L11 1k
rl12   line12 L12 1k
rl13   line13 L13 1k
rl14   line14 L14 1k
rl15   line15 L15 1k
rl16   line16 L16 1k
rl17   line17 L17 1k
rl18   line18 L18 1k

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
.save v(stepnum) v(block) v(phase) v(clk) v(xdut.ck) v(trim_now)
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
