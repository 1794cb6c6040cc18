===============================
csdac design review
===============================

1. Findings
===========

The plan was reviewed before the first schematic by working concrete cases through
it at the worst corner, again after a second reading of the plan against the
specification, and a third time after the first circuit and its clean-clone
sign-off (R11 to R16), and cases met while the model, the logic flow and the
static bench's run time were closed are added (R17 to R19). R20 and R21 come
from a clean-clone CI run of f205d89 on a slower machine of the same kind,
R32 to R35 from a review of the drawn array of f205d89, R42 from a
run of `make mc SAMPLES=30` beside the review of the 800 MS/s plan, R43
from a reading of the datasheet against the transfer and the step bench, and
R44 from the step bench at the crossings of supply and temperature.
Each finding below held for the plan as written. The table gives the
failing case, its severity, the fix now in the design and the bench that covers it.
A covering run marked "not built yet" is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 0.60 V reference lies outside the common-mode range of every input pair
       at ss_1v62_m40, so the bias loop cannot regulate there.
     - high
     - VREF is 0.40 V into a pfet_01v8_lvt input pair, and the op-amp tail is set
       by its own res_high_po from AVDD.
     - loop bench (least op-amp saturation margin, every corner); static bench
       full scale at ss_1v62_m40
   * - R2
     - With the common source node budgeted at 1.3 V the stack did not fit, since
       the node sits at AVDD less the switch gate-source voltage.
     - high
     - Headroom is budgeted from the switch gate, with nfet_01v8_lvt switches at
       0.3 V on overdrive and a crossing 50 mV or more above switch turn-on.
     - crossing bench (crossing_margin_mv, source_node_dip_mv, stack_margin_mv)
   * - R3
     - A cell latch transparent while CLK is low left the logic half a period,
       which the slow Liberty cannot meet.
     - high
     - Each cell has a rising-edge master-slave flip-flop, so the logic has a whole
       period and the latency is two cycles.
     - flow bench (setup_slack and hold_slack rows, four Liberty corners
       with the 5 % derate)
   * - R4
     - Zero-delay logic in d_cosim races through the cell flip-flops, and default
       1 ns bridges fail the other way.
     - high
     - The d_cosim outputs carry a clock-to-output delay inside the window that
       the flow reports at the output ports (0.453 ns to 1.603 ns), and every
       bridge delay and edge is set.
     - step bench at the least and the greatest logic delay, with a check that the
       output holds until the capturing edge
   * - R5
     - The CLK-to-switch budget left out the clock buffer, so settling reached
       about 1.53 ns at ss_1v62_m40.
     - high
     - CLK pin to crossing 0.6 ns or less, 0.3 pF or less of array capacitance per
       output, falling edge delayed rather than slowed.
     - crossing bench (clock_to_crossing_ns); step bench on the extracted
       array; output capacitance of the extracted array from the unit bench
   * - R6
     - The trim range missed the resistor's second-order temperature term, contact
       heads and width bias at the resistor-against-transistor crossings.
     - medium
     - res_high_po at least 1.41 um wide and a trim of (60 + code) / 75.
     - trim and static benches at every corner; trim bench at the three
       corner crossings (make crossings)
   * - R7
     - Capacitance-only extraction cannot show the AVSS drop that the switching
       order must cancel.
     - medium
     - AVSS is drawn as a mesh with its drop computed from the geometry, and the
       model applies the gradient with the switching order.
     - AVSS drop printed by the layout script, applied by the model bench to
       each cell from its units' positions
   * - R8
     - XSPICE devices force trtol to 1, and 256 separate operating points make the
       static bench slow.
     - medium
     - xtrtol = 7 in the tone and step decks after one comparison against
       trtol = 1, and the static bench as one nested DC sweep.
     - transient settings note (SFDR and settling before and after); static
       bench as one continued DC sweep of twenty cell states (R11)
   * - R9
     - The SFDR and settling rows hold the extracted array, but the tone and step
       benches simulate the schematic array, so both rows could pass on a circuit
       that misses them once drawn (0.5 pF of drawn wiring moves settling from
       1.42 ns to about 1.48 ns).
     - high
     - Once the array is drawn, the tone and step benches instantiate the array
       extracted in the same run, at every corner, and fail when it is missing.
     - tone and step benches, which simulate the current_array extracted in
       the same sign-off run at every corner
   * - R10
     - Only the static bench searched the trim code, so the dynamic benches ran at
       code 15, 10 % below 2 mA at ss_1v62_m40, where the stack is tightest.
     - medium
     - The tone, step and crossing benches run the same trim search at their
       corner first, and stop without figures when the full scale is outside
       2.00 mA +-2 %.
     - tone, step and crossing benches (shared trim search)
   * - R11
     - In the kit's compatibility mode every point of a DC sweep restarts from
       junction defaults unless the circuit holds an event-driven instance, so no
       flip-flop state carries from one point to the next. Every static run of the
       first clean-clone sign-off voided its transfer (12 to 72 wrong cell
       states), and at ss_1v62_m40 the masters fell to 0 when CLK crossed the
       clock buffer's threshold in one step.
     - high
     - One swept source decoded into the 19 lines, the trim pins and the
       slave settings, an XSPICE instance whose outputs never change, and a
       cell flip-flop whose slave is fed through inverters so that it cannot
       pull the master. A CLK ramp stepped finely through the buffer threshold
       still restarted points at tt_1v80_27, so CLK now stays low and the bench
       sets each slave through 1 kohm to its line's level, rising levels first
       so that the switch driver's NAND pair never holds; the circuit is reset
       before each analysis.
     - static bench cell-state check at every corner and sample; inl, dnl and
       full_scale rows
   * - R12
     - The first clean-clone sign-off took 58.5 minutes and 387 core-minutes,
       beyond the 120-minute CI limit on a 2-core machine.
     - high
     - Each bench has a budget from measured rates (static 3 minutes a run, tone
       10 minutes, step 3 minutes, 194 core-minutes in all).
     - wall time and core-minutes of the clean-clone CI run, in the README
   * - R13
     - A trim reading taken with a cell balanced between its switches hides
       16/255 of full scale, so the search settled five codes high, and at two
       legal corners it read 0.77 and 1.61 mA at code 15 where a continued
       sweep reads 1.70 and 2.23 mA.
     - high
     - The full scale is read with every cell set on in the continued sweep, and
       a reading with any switch gate between 10 % and 90 % of AVDD is
       rejected.
     - trim and static benches; full_scale row
   * - R14
     - A 10 um2 unit gives about 0.95 % current sigma, so a 30-seed estimate of
       the 1 % row fails at some corner by chance, and a bench biased from a
       fixed VBN reaches about 1.5 %.
     - medium
     - The unit source is W = 4 um, L = 4 um (16 um2, about 0.8 %), and the
       matching bench biases VBN and VBC through replica diodes fed with the
       unit current.
     - unit bench of current_array, unit_sigma row at every corner
   * - R15
     - The drawn array's SPICE level is the LVS reference but carried estimated
       loads, and a dummy whose middle diffusion floats is not dropped as a
       shorted dummy.
     - medium
     - current_array carries no estimated loads, and every dummy's gate and
       middle diffusion are tied to AVSS.
     - LVS of current_array
   * - R16
     - The one-unit LSB cell's crossing lay 2 mV above its switch turn-on at
       ss_1v62_m40, because its switch, sized for sixteen units, ran in weak
       inversion.
     - medium
     - Each LSB cell's switches are scaled to its own current.
     - crossing bench on an MSB cell and the one-unit cell at every corner,
       project row for a margin of 50 mV or more
   * - R17
     - With mismatch a point of the static state sweep that failed Newton
       restarted by source stepping, which also scaled the swept index and the
       mode, slot and trim-code sources, so the restarted point passed through
       the decodes of earlier blocks. Each restart took 20 s to 130 s and 3 of
       the 33 static runs of the clean-clone CI run of b7a97e6 passed their
       10-minute time-out.
     - high
     - Every index source is read through a B-source as a fraction of AVDD,
       so it holds its value while source stepping scales the supply, and the
       sweeps restart by source stepping alone (about 8 s a restart).
     - static bench at every corner and sample (inl and dnl rows); 33 runs in
       62 s to 400 s by signoff sim of the static bench on f86f20e
   * - R18
     - The flow buffered every output port with its smallest buffer, a
       clkdlybuf4s15_1 delay cell, which added 0.65 ns to each line at the
       slow corner.
     - medium
     - The port buffer is named as sky130_fd_sc_hd__buf_4.
     - flow bench (setup_slack row and the clock-to-output window)
   * - R19
     - At ss_1v62_m40 the second and third point of every DC analysis restart
       although no bench level changes between them, 15 s to 20 s each, so a
       static run there spends about 150 s of stepping in its trim search and
       CI exceeds 200 core-minutes.
     - medium
     - The failing points are those whose rotated state vector has not yet
       been written in the analysis, so the DC decks set maxord = 1, which
       leaves point 1 alone, and the trim search reads all 32 codes in one
       analysis from code 0, where point 1 continues too. KLU with a 1e12 ohm
       node shunt and source stepping first (dynamic gmin stepping first at
       1.62 V) cut the first points further (design-failure notes on the
       static sweep's restarts, section 8, and on the first points of a DC
       analysis). The device that reads the unwritten vector was not found.
     - static bench, 33 runs in 50 s to 124 s, 40.7 core-minutes (signoff sim
       of the static bench on b4e1377); trim bench at ss_1v62_m40 in 27 s
       against 101 s
   * - R20
     - The same code took 239 core-minutes on one machine and 457 on another,
       where three static runs at ss_1v62_m40, two step runs and the transfer
       run passed their time-outs and csdac ended in SIGNOFF FAIL. A tone
       iteration cost about 40 ms there with eight runs side by side, and the
       step's transient operating point fell to true gmin stepping.
     - high
     - The tone, step, crossing and static decks run KLU with a node shunt
       (1e15 ohm in the tone and step, 1e12 ohm in the others), the crossing
       deck limits its step to 5 ps, and startup runs KLU alone. Sparse spent 11 ms to 12 ms of each iteration in
       factorisation, and its transient operating point needs true gmin
       stepping, while KLU with the shunt needs dynamic gmin stepping at
       most (transient settings note, section 5). The static decks read every
       trim code in one analysis and skip the failing points of R19. Every
       time-out is at least three times its longest run in the clean-clone
       CI run.
     - clean-clone CI run of 0ed7935: 1,281 s and 127 core-minutes on 8
       cores, SIGNOFF PASS for both configurations, every time-out at least
       3.4 times its longest run; a run of 49029be on the same machine
       running about 20 % slower took 164 core-minutes, which led to the
       crossing deck's 5 ps step limit (doc/ci.md); clean-clone CI run of
       127971d with the redrawn array on an 8-core AMD EPYC machine: 809 s
       and 82 core-minutes, SIGNOFF PASS for both configurations, every
       time-out at least 5.8 times its longest run
   * - R21
     - The transfer bench needs about 23 minutes for its 256 codes and had a
       10-minute time-out, so cells_transfer_error could never leave the
       pending list and csdac could never reach SIGNOFF PASS.
     - medium
     - The transfer bench sweeps the twenty cell states, codes 0 and 255 and
       both sides of every MSB carry (16k - 1 and 16k), 32 codes, and
       `make transfer` sweeps all 256 (benches/transfer_full.sp).
     - cells_transfer_error row: 0.0000 LSB in 130 s (signoff sim of the
       transfer bench on daa4e32); make transfer on daa4e32, 0.0000 LSB in
       668 s
   * - R32
     - Each MSB cell was a solid 4 x 4 block, so a 1 % linear gradient left
       0.06 to 0.085 LSB and a 1 % quadratic one 0.16 to 0.20 LSB of INL,
       beside a Monte Carlo worst of 0.217 LSB against the 0.25 LSB stretch
       row, and no bench saw it because the kit's mismatch is random only.
     - medium
     - Each MSB cell is four 2 x 2 groups at mirrored positions about the grid
       centre, the cells' order over the sixteen orbits is searched for the
       least INL under a quadratic gradient, and the LSB cells share the orbit
       at the grid's mean squared radius. The gradient bench reads the unit
       positions back from the GDS, and three project rows hold 0.02 LSB of
       linear INL and 0.1 LSB of quadratic INL and DNL.
     - gradient rows of current_array: 0.0033, 0.0425 and 0.0786 LSB
       (clean-clone CI run of 127971d), against 0.0852, 0.1792 and 0.0877 LSB on the first array
   * - R33
     - Common-source nets ran on unequal met3 tracks (66 to 161 fF an MSB
       cell, 28 fF on the one-unit cell, 589 fF between cells), adding 0.12 to
       0.14 ns of settling.
     - medium
     - Every MSB cell has one track in each of its two group columns from its
       bar to the top row, each track between AVSS shields 1.1 um away, equal
       bars with met2 AVSS shields between them, and the four drains of each
       group joined inside the group. Behind the shields the common-source
       capacitance is charged in a full-scale step, so the switches have 1.5 times
       the W/L of the first array's (doc/failures/layout-shielded-cs-settling.md).
     - cs_load and cs_spread rows of current_array: 120.3 to 125.3 fF, 4.17 %
       (clean-clone CI run of 127971d); settling row: 1.256, 1.387 and
       1.186 ns on the extracted array in the same run
   * - R34
     - The 0.154 mV AVSS drop held only for the feed point that the layout
       script assumed (both trunks fed at mid-height); fed from the bottom edge
       it was 0.377 mV, 0.450 mV with the high sheet resistances, and nothing
       enforced it.
     - medium
     - A met4 strap across the full width at every row into both edge trunks,
       whose met4 faces are the AVSS pins, and a drop solved from the drawn
       mesh with the pins held along both trunks at the kit's typical and
       high-end resistances. `make gds` writes no GDS when the high-end drop
       exceeds 0.2 mV.
     - layout log: 0.041 mV typical, 0.058 mV high-end (clean-clone CI run of 127971d)
   * - R35
     - No tap ring, pins inside the outline (IOUTP and IOUTN behind the AVSS
       trunk), no LEF.
     - medium
     - A substrate tap ring tied to AVSS inside the outline, every pin on the
       block edge, and the LEF written by the layout script and named in
       signoff/current_array.toml.
     - DRC, LVS and LEF checks of current_array (clean-clone CI run of 127971d)
   * - R42
     - A static run could end with ngspice exit code -6 or -11: source
       stepping failed at the first point of an analysis, the operating point
       fell back to a transient, and ngspice crashed there with KLU, a case
       that the static decks avoided with dynamic gmin stepping first only at
       1.62 V (tt_1v80_27 sample 24 on ecbbd56, ff_1v98_85 sample 9 in the CI
       run of e1c9666, which ended in SIGNOFF FAIL).
     - medium
     - Dynamic gmin stepping first at every supply, so that source stepping
       and its transient fallback come only after it has failed.
     - `make mc SAMPLES=30` on e8968ea with all 90 runs finished; static
       runs of the clean-clone CI run of 127971d, all 33 finished
   * - R43
     - The datasheet called code 128 zero differential and gave the settling
       band in an undefined LSB.
     - low
     - Code 128 is IOUTP one ILSB above IOUTN; the band is 7.84 uA, half the
       differential code step.
     - datasheet, sections 2 and 4
   * - R44
     - At ss, 1.62 V, 85 C the step settled in 1.551 ns: a 0.42 um keeper
       let the conducting gate kick above AVDD.
     - medium
     - Keepers of 1.0 um.
     - settling_ss_1v62_85 row of csdac_hot, 1.380 ns in the clean-clone
       CI run of b059b55; step bench at the ten crossings on 2e4c5ba
