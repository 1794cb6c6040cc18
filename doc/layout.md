# current_array: drawn layout

The current_array is drawn by `layout/current_array.tcl`, a Magic script that
places the PDK's own nfet_01v8 and nfet_01v8_lvt generators in loops and joins
them with straight wires. It reads the unit positions, the cell of every unit
and the switch kind of every cell from `spice/current_array.spice`, which
`layout/floorplan.py` writes from its floor plan, and the device sizes from
the leaf netlists in `build/xschem/`. A change of the floor plan or of a leaf
size therefore needs only `make gds`. The script writes
`build/layout/current_array.gds` and the LEF view
`build/layout/current_array.lef`, prints the worst AVSS drop and the size, and
writes neither view when the drop misses its limit.

![current_array](current_array.png)

The picture is rendered from that GDS by `layout/render.py` (`make layout`
renews it).

## 1. Floor plan

The block holds 18 x 18 unit positions: the 16 x 16 grid and a ring of dummy
units. The grid is 8 x 8 groups of 2 x 2 units. A group at group distance a
(columns) and b (rows) from the centre has mirror images in the other three
quadrants, and the four groups form an orbit. Each MSB cell takes one orbit,
so a linear gradient cancels within the cell. The LSB cells share the orbit
whose mean squared radius equals that of the whole grid (a = 1, b = 2), so
their sum carries the mean error of a quadratic gradient and adds nothing at
an MSB carry. The thermometer step of every orbit is given below. It was
chosen by `python3 layout/floorplan.py --search` (random pair swaps from
fixed seeds, 20 restarts of 600 swaps) for the least INL under a quadratic
gradient, and 0 marks the LSB orbit.

| Orbit | a = 0 | a = 1 | a = 2 | a = 3 |
|---|---|---|---|---|
| b = 0 | 5 | 3 | 1 | 12 |
| b = 1 | 9 | 11 | 15 | 6 |
| b = 2 | 14 | 0 | 7 | 8 |
| b = 3 | 13 | 4 | 2 | 10 |

Inside the LSB orbit the 8 and 4 unit cells sit at all four mirror
positions, the 2 unit cell at two positions mirrored about the row axis, and
the 1 unit cell and the spare dummy at the remaining two. Each unit column of
the orbit then holds at most two LSB cells. Thermometer step k is cell k - 1,
switched by data line L(k - 1), and cells 15 to 18 are the LSB cells of 1, 2,
4 and 8 units.

The main dimensions are listed below.

| Item | Value |
|---|---|
| Size | 130.00 um x 226.88 um (29,494 um2) |
| Unit pitch | 6.00 um x 10.36 um |
| Unit source | nfet_01v8, W = 4 um, L = 4 um |
| Unit cascode | nfet_01v8, W = 2 um, L = 1 um |
| MSB switch pair | nfet_01v8_lvt, W = 2.25 um, L = 0.15 um |
| AVSS rails | met1, 2.5 um, one per unit row |
| AVSS straps | met2, 0.5 um, one per unit column |
| AVSS shields | met3, 0.4 um, two per unit column |
| AVSS straps across the block | met4, 2.0 um, one per unit row |
| AVSS trunks | met2, met3 and met4, 8 um, left and right edges |
| VBN, VBC rails | met1, 1.0 um and 0.5 um, over the gates of each row |
| Common-source tracks | met3, 0.4 um, four per group column; LSB tracks also in met2, 0.3 um |
| Common-source bars | met2, 0.4 um, 1.4 um pitch, met2 AVSS shield between bars |
| Output trunks | met2, 1.2 um, IOUTP and IOUTN along the switch row |

## 2. Unit

Both devices of a unit are turned so that the channel width runs along the
row. The source sits on its AVSS rail and its bottom contact row merges with
the rail, and the cascode stands above it with the middle node joined in
met1. VBN and VBC run across the gates of the row and meet each gate contact
at its right end. The cascode drain opens into a met1 pad that spans the unit.
Under every AVSS rail a substrate tap strip runs the width of the array.

A dummy uses the same two devices with gate contacts in li only, so the VBN
and VBC rails can pass over it. An li strip ties both gates to the tap under
the rail, and via1 ties the middle node and the drain pad to the AVSS strap,
so LVS drops every dummy as a shorted device, as it drops the schematic's.

## 3. Routing

Across every unit column the met3 lines sit at a 1.5 um pitch: an AVSS
shield over the AVSS strap (B), a shield halfway between two straps (D), and
between them the track slots A and C, each 1.1 um from a shield on either
side. A group column therefore holds four met3 tracks, and an AVSS shield
stands between any two tracks. Each MSB cell has one track in each of its two
group columns, and every MSB track runs from its bar below the array to the
top unit row whatever rows its groups occupy, so that the fifteen MSB nets
carry equal wiring. In every group row of an MSB group the two drain pads are
joined in met1 and meet the track through one via1 and via2 stack, which joins
the four drains of the group inside the group. The two LSB group columns hold
three MSB cells and up to four LSB cells. The first LSB cell of each of their
unit columns runs in met2 under its D shield and turns into met3 in the
bottom dummy row, below the shields. An LSB unit meets its own track, which
ends at its highest unit.

Below the array every cell's tracks end on a met2 bar of its own, and a met2
AVSS shield runs between every two bars. Every MSB bar spans all MSB tracks
and switch drops, so that the fifteen bars match. One met3 drop runs from each
bar to the common source of the cell's switch pair. The drops rise at B or D
positions, where no track runs, and the nineteen pairs are spread evenly
along the output edge, the four LSB pairs in the middle. Every middle net
(m_rRcC) and every common-source net (CS0 to CS18) carries its schematic name
as a label, so a bench can probe it on the extracted array.

## 4. AVSS and the drop at full current

AVSS is a mesh of the met1 rails and met2 straps, the met3 shields, which meet
the met2 straps through five via2 cuts at every row, and a met4 strap across
the full width of the block at every row, which meets every shield through
via3 cuts and runs into both edge trunks. Each strap meets each rail through
seven via1 cuts. The AVSS pins are the met4 faces of the two edge trunks, and
AVSS must be connected along both of them.

Capacitance-only extraction cannot show the drop along AVSS, so the script
solves the drawn mesh for it: rail segments between straps, straps, the B
shields and the met4 straps, joined by their drawn via arrays (cut counts
from the kit's via rules), with both edge trunks held at AVSS along the pins
and every unit sinking 2 mA / 255 into its rail. The D shields are left out
of the solution, which can only raise the drop. It runs once with the typical
and once with the high-end sheet and via resistances of the PDK's Magic
technology file, and prints both sets. `make gds` stops without a GDS when the
worst drop at the high-end values exceeds 0.2 mV. The drops in the layout log
of the clean-clone CI run of b059b55 are given below.

| Resistances | met1, met2 | met3, met4 | via1, via2, via3 a cut | Worst drop |
|---|---|---|---|---|
| typical | 0.125 ohm/sq | 0.047 ohm/sq | 4.5, 3.41, 3.41 ohm | 0.041 mV |
| high-end | 0.145 ohm/sq | 0.056 ohm/sq | 15, 8, 8 ohm | 0.058 mV |

The script also prints the mean drop under each cell at typical resistances,
which the real-number model applies (doc/model.md). The stop was exercised
once in a scratch copy with the limit set to 0.05 mV: `make gds` ended with
exit status 2, the log read "avss drop 0.0580 mV at the high-end resistances
exceeds 0.05 mV", and no GDS or LEF was left.

## 5. Tap ring, pins and LEF

A substrate tap ring tied to AVSS runs inside the block outline on all four
sides. Its bottom side carries li alone, because the switch gate pins cross
it in met1. Every pin touches the block outline, and the LEF view that the
script writes with Magic's `lef write -hide` names the pins below and covers
everything else with obstructions. `signoff/current_array.toml` names the
LEF, so sign-off checks it against the layout.

| Port | Layer | Edge |
|---|---|---|
| AVSS | met4 | both edge trunks, full height above the switch row |
| VBN, VBC | met2 | top, at the left and right ends of the array |
| IOUTP | met2 | left, end of its output trunk |
| IOUTN | met2 | right, end of its output trunk |
| SWP0 to SWP18, SWN0 to SWN18 | met1 | bottom, one gate wire each |

## 6. Results

DRC, LVS, the LEF check and extraction are run by `signoff run
signoff/current_array.toml` on the GDS, and the unit, gradient and wiring
benches run there too. The figures below come from that command in the
clean-clone CI run of b059b55.

| Check or figure | Result | Limit |
|---|---|---|
| DRC (KLayout deck and Magic full rules) | no violation | clean |
| LVS | match | match |
| LEF | pins, size and obstructions agree with the layout | clean |
| Endpoint INL, 1 % linear gradient, worst direction | 0.0033 LSB | 0.02 LSB (project row) |
| INL, 1 % quadratic gradient from the centre | 0.0425 LSB | 0.1 LSB (project row) |
| DNL, 1 % quadratic gradient from the centre | 0.0786 LSB | 0.1 LSB (project row) |
| MSB common-source wiring, least to greatest | 120.3 fF to 125.3 fF | 150 fF (project row) |
| Spread over the least MSB cell | 4.17 % | 10 % (project row) |
| LSB common-source wiring, 1, 2, 4 and 8 units | 36.6, 40.1, 79.1 and 88.5 fF | - |
| Wiring between common-source nets, all pairs | 102.9 fF | - |
| Output wiring, IOUTP / IOUTN | 37.0 fF / 42.5 fF | - |
| unit_sigma, tt_1v80_27 / ss_1v62_m40 / ff_1v98_85 | 0.713 % / 0.854 % / 0.629 % | 1 % |

The gradient bench (`layout/gradient.py`) reads every unit's position and
cell back from a flat Magic extraction of the GDS, and checks that the
extracted netlist joins each middle net to the same cell. A linear gradient
changes the unit current by 1 % across the extent of the units in its
direction, and 180 directions are tried. The quadratic gradient changes it by
1 % from the centre of the grid to the farthest unit, as the square of the
distance. The wiring bench (`measure/wiring.py`) sums every extracted
capacitor with a terminal on the net, to AVSS or to any other net. The unit
bench biases the array through replica diodes fed with the unit current, holds
the outputs through 50 ohm at AVDD and steers the one-unit cell (cell 15)
alone to IOUTP.

The capacitance seen at each output at 100 MHz, one output driven at a time,
is given below for three codes (`signoff sim signoff/current_array.toml outcap`
at each corner on e8968ea, whose current_array is that of b059b55). It includes the switch drains and, through the
switches that are on, the common-source nodes of those cells, so it follows
the code. It stays inside the 0.3 pF budget of the plan at every corner.

| Code | tt_1v80_27 IOUTP / IOUTN | ss_1v62_m40 IOUTP / IOUTN | ff_1v98_85 IOUTP / IOUTN |
|---|---|---|---|
| 0 | 57.3 fF / 210.9 fF | 58.9 fF / 184.4 fF | 55.5 fF / 252.7 fF |
| 128 | 131.7 fF / 137.7 fF | 118.7 fF / 125.6 fF | 153.4 fF / 157.3 fF |
| 255 | 204.9 fF / 62.8 fF | 178.3 fF / 64.4 fF | 246.7 fF / 61.0 fF |

## 7. Against the first drawn array

The first drawn array placed each MSB cell as one solid 4 x 4 block, ran each
cell's common-source net on a met3 track of its own in every column where it
had units, at a 0.75 um pitch without shields, and fed AVSS through both edge
trunks at mid-height. The same benches on its layout (ecbbd56) and on the
redrawn one compare as follows. The settling figures are the full-scale step
of the step bench at the greatest logic delay, on the extracted array and on
the schematic array.

| Figure | First array | Redrawn array |
|---|---|---|
| Endpoint INL, 1 % linear gradient | 0.0852 LSB | 0.0033 LSB |
| INL, 1 % quadratic gradient | 0.1792 LSB | 0.0425 LSB |
| DNL, 1 % quadratic gradient | 0.0877 LSB | 0.0786 LSB |
| MSB common-source wiring | 66.2 fF to 161.1 fF | 120.3 fF to 125.3 fF |
| Wiring between common-source nets | 588.6 fF | 102.9 fF |
| Worst AVSS drop, typical resistances | 0.154 mV, trunks fed at mid-height | 0.041 mV, pins held along both trunks |
| Settling, extracted, tt / ss / ff | 1.150 / 1.341 / 1.071 ns | 1.140 / 1.264 / 1.070 ns |
| Settling, schematic, tt / ss / ff | 1.023 / 1.204 / 0.947 ns | 0.996 / 1.146 / 0.928 ns |

The first array's figures come from the gradient and wiring benches run on
its GDS, from its layout log, and from the clean-clone CI run of 0ed7935 and
`signoff sim --schematic` of the step bench on 56f28f4. The redrawn array's
come from the clean-clone CI run of b059b55 and `signoff sim --schematic` of
the step bench on 2e4c5ba. The redrawn array's
switches have 1.5 times the W/L of the first array's, and its switch drivers
have keepers of 1.0 um where the first had 0.42 um (design-failure note "Full-scale
step late at slow transistors, 1.62 V and 85 C"). Behind the AVSS shields the
common-source capacitance is charged in a full-scale step, where most of the
first array's lay between cells that moved together, and the first switches
left the step at 1.629 ns at ss_1v62_m40 (doc/failures/layout-shielded-cs-settling.md).

## 8. Extracted array in the macro benches

The current_array cell in `signoff/csdac.toml` carries the layout key, so
every bench that instantiates it simulates the extraction. In the run folder
of a bench that holds the array, `cells.spice` has `* current_array,
extracted by Magic` on its second line, and its `.subckt current_array` holds
the flat transistors with their drawn sizes and the wiring capacitors instead
of the schematic's unit and switch instances. The crossing and model benches
probe the middle net of unit r8c4, a unit of cell 0.

## 9. Planted fault

`tests/faults/unit_width.patch` draws the unit source at r3c3 0.4 um wider
than unit_source. The `[[fault]]` entry in `signoff/current_array.toml`
rebuilds the GDS with `make gds` in a copy, and LVS of current_array reports
the size mismatch (W = 4.4 um in the layout against 4 um in the schematic).
