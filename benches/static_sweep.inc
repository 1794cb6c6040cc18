* ============================================================================
* static_sweep.inc      DC bench of the core, slave settings and trim search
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
* blocks of static_points phases, 1 V a phase, and the bench sources decode
* the block into a step (cell state, code or trim code), the data lines, the
* slave settings and the trim pins. A change of all of them in one point can
* make Newton fail, so every change is ramped over the first eight phases.
* The state and code sweeps step vsweep by 2 V and read phase 8, the trim
* search steps it by 2.5 V and reads phase 7.5, and the second sweep of
* wrong steps takes every phase and reads phase 9.
*
* The switch driver is a cross-coupled pair of NAND gates fed by Q and QB.
* Where both are high together it holds its last state, so a DC sweep that
* passes through such a point can meet a fold in its solution, which Newton
* crosses only by a restart. Every node that the bench sets therefore rises
* first (phases 0 to 3) and falls afterwards (phases 4 to 7): a slave that
* turns over passes through both of its nodes high, so Q and QB are both low
* and both switch gates high, a state with one solution. The trim code ramps
* over phases 0 to 7.
*
*   phase            lines, slave settings and trim code
*   0 .. 3           rising lines and slave nodes ramp to this block
*   4 .. 7           falling lines and slave nodes ramp to this block
*   8, 9             this block
*
* vmode selects the meaning of a block:
*
*   vmode   block 0            block b > 0
*   0       every cell off     cell state b-1 (0 every cell off, k+1 line k)
*   1       every cell off     code b-1, decoded as the output register does
*   2       trim code slot 0   trim code slot b, every line high
*   3       every cell off     cell state of slot b-1
*   4       every cell off     code of slot b-1
*   5       every cell off     carry code b-1 (0, 16, .. 240, 255, 239, .. 15)
*
* Block 0 of a state or code sweep is never read; it holds the operating
* point from which the first read block continues. It turns every cell off,
* so that no block turns more cells over than its step needs (turning all
* nineteen over in one block took about 2,700 Newton iterations at
* tt_1v80_27, against about 15 a point for a single cell). The slots vslot0
* to vslot7 list the trim codes to read and the states or codes to sweep
* again.
.param static_points = 10
.param static_slots  = 8

* Source stepping scales every independent source, so a swept index held
* as a plain voltage would pass through the decodes of earlier blocks while
* a restarted point steps up. Each index source is therefore read as a
* fraction of AVDD, which holds its value at every step.
vsweep  sweep_index 0 0
vmode   mode_index  0 0
vslot0  slot0_index 0 0
vslot1  slot1_index 0 0
vslot2  slot2_index 0 0
vslot3  slot3_index 0 0
vslot4  slot4_index 0 0
vslot5  slot5_index 0 0
vslot6  slot6_index 0 0
vslot7  slot7_index 0 0
bsweep  sweep 0 V = V(sweep_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})
bmode   mode  0 V = V(mode_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})
bslot0  slot0 0 V = V(slot0_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})
bslot1  slot1 0 V = V(slot1_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})
bslot2  slot2 0 V = V(slot2_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})
bslot3  slot3 0 V = V(slot3_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})
bslot4  slot4 0 V = V(slot4_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})
bslot5  slot5 0 V = V(slot5_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})
bslot6  slot6 0 V = V(slot6_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})
bslot7  slot7 0 V = V(slot7_index) * {vdd} / max(V(AVDD), 1e-3*{vdd})

bblock  block 0 V = floor(V(sweep)/{static_points} + 1e-6)
bphase  phase 0 V = V(sweep) - {static_points}*V(block)
bblend  blend 0 V = min(max((V(phase) + 1)/8, 0), 1)

* A ramp of a quarter of the swing a point put a level at mid-rail, on the
* trip of the inverters that the lines and slave nodes drive, and with
* mismatch Newton often failed there (ss_1v62_m40). The ramp therefore takes
* 0.15, 0.3, 0.65 and 1 of the swing, so that every inverter turns over in
* one step from 0.3 to 0.65 and no point lands near its trip.
.func ramp_shape(r) = r < 0.5 ? 0.6*r : 1.4*r - 0.4
brise   rise  0 V = ramp_shape(min(max((V(phase) + 1)/4, 0), 1))
bfall   fall  0 V = ramp_shape(min(max((V(phase) - 3)/4, 0), 1))

* slot of this block and of the previous one
.func slot_pick(n, k, s) = s*(abs(n - k) < 0.5)
.func slot_at(n) = (n > -0.5)*(n < 7.5)*(1 + slot_pick(n, 0, V(slot0)) + slot_pick(n, 1, V(slot1)) + slot_pick(n, 2, V(slot2)) + slot_pick(n, 3, V(slot3)) + slot_pick(n, 4, V(slot4)) + slot_pick(n, 5, V(slot5)) + slot_pick(n, 6, V(slot6)) + slot_pick(n, 7, V(slot7))) - 1
bslot   slot_now  0 V = slot_at(V(mode) > 1.5 && V(mode) < 2.5 ? V(block) : V(block) - 1)
bslotp  slot_prev 0 V = slot_at(V(mode) > 1.5 && V(mode) < 2.5 ? V(block) - 1 : V(block) - 2)

* step of this block and of the previous one, -1 for every line high
* Carry code n of the transfer bench, both sides of every MSB carry (16k - 1
* and 16k) with codes 0 and 255. The codes 16k go up first and 16k - 1 come
* down afterwards, so each block turns one cell over, except 240 to 255.
.func carry_code(n) = n < 15.5 ? 16*n : 511 - 16*n
bstep   stepnum  0 V = V(mode) < 1.5 ? max(V(block) - 1, 0) : V(mode) < 2.5 ? -1 :
+                      V(mode) > 4.5 ? carry_code(max(V(block) - 1, 0)) :
+                      (V(block) < 0.5 ? 0 : V(slot_now))
bstepp  stepprev 0 V = V(mode) < 1.5 ? max(V(block) - 2, 0) : V(mode) < 2.5 ? -1 :
+                      V(mode) > 4.5 ? carry_code(max(V(block) - 2, 0)) :
+                      (V(block) < 1.5 ? 0 : V(slot_prev))

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* CLK stays at 0, so every master follows its data line and every slave
* holds. In DC a holding latch has no history, and a clock edge swept through
* the clock buffer's threshold let points settle on the latch's balanced
* solution or restart from junction defaults (the design-failure note on the
* static sweep's restarts). The slaves are therefore set by the bench below.
vclk    CLK 0 0

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------
* With vmode at 2 the code ramps from the previous block's code to this
* block's one. A negative slot 0 reads every code in Gray order (block b
* reads gray_code(b)), so that each block flips one trim pin; otherwise the
* slots list the codes. Outside mode 2 trim_sweep rests at 0 and vtrim sets
* the code.
.func bit_of(c, w) = floor(c/w + 1e-3) - 2*floor(c/(2*w) + 1e-3)
.func gray_code(b) = abs(bit_of(b, 1) - bit_of(b, 2)) + 2*abs(bit_of(b, 2) - bit_of(b, 4))
+                  + 4*abs(bit_of(b, 4) - bit_of(b, 8)) + 8*abs(bit_of(b, 8) - bit_of(b, 16))
+                  + 16*bit_of(b, 16)
.func trim_of(b, s) = (V(slot0) < -0.5)*gray_code(b) + (V(slot0) > -0.5)*s
btsweep trim_sweep 0 V = V(mode) > 1.5 && V(mode) < 2.5 ? trim_of(V(block), V(slot_now)) + 1 : 0
btback  trim_back  0 V = V(mode) > 1.5 && V(mode) < 2.5 && V(block) > 0.5 ? trim_of(V(block) - 1, V(slot_prev)) + 1 : 0
btmix   trim_mix   0 V = V(mode) > 1.5 && V(mode) < 2.5 && V(block) > 0.5 ? 1 - V(blend) : 0

* ----------------------------------------------------------------------------
* Data lines
* ----------------------------------------------------------------------------
* A code turns on L0..L14 as a thermometer and L15..L18 as binary bits.
.func state_level(s, k) = (s < -0.5) + (s > -0.5)*(abs(s - k - 1) < 0.5)
.func code_level(s, k, w) = (s < -0.5) + (s > -0.5)*((k < 14.5)*(s > 16*k + 15.5) + (k > 14.5)*(floor(s/w + 1e-3) - 2*floor(s/(2*w) + 1e-3)))
.func code_mode(m) = (m > 0.5)*(m < 1.5) + (m > 3.5)
.func line_level(m, s, k, w) = code_mode(m)*code_level(s, k, w) + (1 - code_mode(m))*state_level(s, k)
* A level from a (previous block) to b (this block), rising first.
.func rise_first(a, b) = a + (b > a ? V(rise) : V(fall))*(b - a)
.func blend_level(m, a, b, k, w) = rise_first(line_level(m, a, k, w), line_level(m, b, k, w))
.func blend_inverse(m, a, b, k, w) = rise_first(1 - line_level(m, a, k, w), 1 - line_level(m, b, k, w))
bl0    line0  0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum),  0, 1)
bl1    line1  0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum),  1, 1)
bl2    line2  0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum),  2, 1)
bl3    line3  0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum),  3, 1)
bl4    line4  0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum),  4, 1)
bl5    line5  0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum),  5, 1)
bl6    line6  0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum),  6, 1)
bl7    line7  0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum),  7, 1)
bl8    line8  0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum),  8, 1)
bl9    line9  0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum),  9, 1)
bl10   line10 0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum), 10, 1)
bl11   line11 0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum), 11, 1)
bl12   line12 0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum), 12, 1)
bl13   line13 0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum), 13, 1)
bl14   line14 0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum), 14, 1)
bl15   line15 0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum), 15, 1)
bl16   line16 0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum), 16, 2)
bl17   line17 0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum), 17, 4)
bl18   line18 0 V = V(AVDD) * blend_level(V(mode), V(stepprev), V(stepnum), 18, 8)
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
* Slave settings
* ----------------------------------------------------------------------------
* Each cell's slave latch (nodes s and sb of cell_flop, s following the data
* line) is set through 1 kohm to the level of its line and to the inverse,
* each rising first as above. The resistors overpower the clock-gated keeper
* (0.42 / 0.5 um), so each state has one DC solution and no point can settle
* on the balanced one. Where the slave holds the level it is set to, both
* resistors carry no current, so the solution is the one that a clock edge
* leaves; the cell check reads every switch gate at a rail. Every bench
* level is a fraction of V(AVDD), so that source stepping at the first point
* of an analysis, which scales the independent sources, scales the levels
* too instead of driving junctions forward at a low supply.
bsb0   lineb0  0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum),  0, 1)
bsb1   lineb1  0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum),  1, 1)
bsb2   lineb2  0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum),  2, 1)
bsb3   lineb3  0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum),  3, 1)
bsb4   lineb4  0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum),  4, 1)
bsb5   lineb5  0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum),  5, 1)
bsb6   lineb6  0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum),  6, 1)
bsb7   lineb7  0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum),  7, 1)
bsb8   lineb8  0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum),  8, 1)
bsb9   lineb9  0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum),  9, 1)
bsb10  lineb10 0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum), 10, 1)
bsb11  lineb11 0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum), 11, 1)
bsb12  lineb12 0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum), 12, 1)
bsb13  lineb13 0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum), 13, 1)
bsb14  lineb14 0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum), 14, 1)
bsb15  lineb15 0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum), 15, 1)
bsb16  lineb16 0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum), 16, 2)
bsb17  lineb17 0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum), 17, 4)
bsb18  lineb18 0 V = V(AVDD) * blend_inverse(V(mode), V(stepprev), V(stepnum), 18, 8)
rss0   line0   xdut.xarray.xflop0.s  1k
rssb0  lineb0  xdut.xarray.xflop0.sb 1k
rss1   line1   xdut.xarray.xflop1.s  1k
rssb1  lineb1  xdut.xarray.xflop1.sb 1k
rss2   line2   xdut.xarray.xflop2.s  1k
rssb2  lineb2  xdut.xarray.xflop2.sb 1k
rss3   line3   xdut.xarray.xflop3.s  1k
rssb3  lineb3  xdut.xarray.xflop3.sb 1k
rss4   line4   xdut.xarray.xflop4.s  1k
rssb4  lineb4  xdut.xarray.xflop4.sb 1k
rss5   line5   xdut.xarray.xflop5.s  1k
rssb5  lineb5  xdut.xarray.xflop5.sb 1k
rss6   line6   xdut.xarray.xflop6.s  1k
rssb6  lineb6  xdut.xarray.xflop6.sb 1k
rss7   line7   xdut.xarray.xflop7.s  1k
rssb7  lineb7  xdut.xarray.xflop7.sb 1k
rss8   line8   xdut.xarray.xflop8.s  1k
rssb8  lineb8  xdut.xarray.xflop8.sb 1k
rss9   line9   xdut.xarray.xflop9.s  1k
rssb9  lineb9  xdut.xarray.xflop9.sb 1k
rss10  line10  xdut.xarray.xflop10.s  1k
rssb10 lineb10 xdut.xarray.xflop10.sb 1k
rss11  line11  xdut.xarray.xflop11.s  1k
rssb11 lineb11 xdut.xarray.xflop11.sb 1k
rss12  line12  xdut.xarray.xflop12.s  1k
rssb12 lineb12 xdut.xarray.xflop12.sb 1k
rss13  line13  xdut.xarray.xflop13.s  1k
rssb13 lineb13 xdut.xarray.xflop13.sb 1k
rss14  line14  xdut.xarray.xflop14.s  1k
rssb14 lineb14 xdut.xarray.xflop14.sb 1k
rss15  line15  xdut.xarray.xflop15.s  1k
rssb15 lineb15 xdut.xarray.xflop15.sb 1k
rss16  line16  xdut.xarray.xflop16.s  1k
rssb16 lineb16 xdut.xarray.xflop16.sb 1k
rss17  line17  xdut.xarray.xflop17.s  1k
rssb17 lineb17 xdut.xarray.xflop17.sb 1k
rss18  line18  xdut.xarray.xflop18.s  1k
rssb18 lineb18 xdut.xarray.xflop18.sb 1k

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
* KLU with a 1 Tohm shunt on every node. An iteration costs about 14 ms
* against 20 ms with Sparse, mostly device loads (ss_1v62_m40 on a shared
* machine), and with the shunt the state sweep meets the same restarts.
*
* Every analysis restarts from junction defaults at its first point, and
* the decks skip the direct attempt. They give gminsteps = 1 after every
* reset, so that dynamic gmin stepping goes first and source stepping
* follows only where it fails. With source stepping first, the first point
* failed in the trim analysis of ss_1v62_m40 sample 5 and in the first
* analysis of ff_1v98_85 sample 9, and ngspice crashed in the transient operating point that it
* falls back to with KLU. Dynamic gmin stepping took 7 s there, against
* about 4 s for source stepping at tt_1v80_27.
*
* A point that fails Newton never converged here with more iterations (none
* in 1,500 at tt_1v80_27 sample 1), and a converging point took at most
* about 55, so itl2 = 100 bounds what a failed point costs before its
* restart.
*
* maxord = 1 keeps three state vectors instead of four. At the first points
* of an analysis Newton fails wherever the rotated state vector has never
* been written, which is point 1 with three vectors and points 1 and 2 with
* four (ss_1v62_m40, both with Sparse and KLU). It has no other effect on a
* DC analysis.
.options klu rshunt=1e12 itl2=100 maxord=1 noopiter gminsteps=0

* saved vectors
* The trim search saves the loads and the switch gates.
.save v(stepnum) v(block) v(phase) v(trim_now)
.save v(line0) v(line1) v(line2) v(line3) v(line4) v(line5) v(line6)
.save v(line7) v(line8) v(line9) v(line10) v(line11) v(line12)
.save v(line13) v(line14) v(line15) v(line16) v(line17) v(line18)

.csparam sweep_supply = {vdd}
.csparam sweep_points = {static_points}

* Every analysis after the first starts from a reset circuit, because
* source stepping at the first point of a second analysis failed where the
* same analysis run first converged (tt_1v80_27, 433 iterations after a
* reset, a transient operating point without). A reset drops the alter
* commands, so the decks give them again after it.
.control
set trim_sweep_first = "$&sweep_points"
set dc_gmin_first = 1
.endc

.include $ROOT/benches/trim_search.inc
