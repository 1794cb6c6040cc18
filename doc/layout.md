# current_array: drawn layout

The current_array is drawn by `layout/current_array.tcl`, a Magic script that
places the PDK's own nfet_01v8 and nfet_01v8_lvt generators in loops and joins
them with straight wires. It reads the unit positions, the cell of every unit
and the switch kind of every cell from `spice/current_array.spice`, and the
device sizes from the leaf netlists in `build/xschem/`. A change of the floor
plan or of a leaf size therefore needs only `make gds`. The script writes
`build/layout/current_array.gds` and prints the worst AVSS drop and the size.

![current_array](current_array.png)

The picture is rendered from that GDS by `layout/render.py` (`make layout`
renews it).

## 1. Floor plan

The block holds 18 x 18 unit positions: the 16 x 16 grid of the switching
order and a ring of dummy units. Each MSB cell fills one 4 x 4 block, and the
second block of the second block row holds the LSB cells and the spare dummy.
The nineteen switch pairs sit in one row along the bottom edge, between the
output trunks and the gate pins. The main dimensions are listed below.

| Item | Value |
|---|---|
| Size | 130.00 um x 213.48 um (27,752 um2) |
| Unit pitch | 6.00 um x 10.36 um |
| Unit source | nfet_01v8, W = 4 um, L = 4 um |
| Unit cascode | nfet_01v8, W = 2 um, L = 1 um |
| AVSS rails | met1, 2.5 um, one per unit row |
| AVSS straps | met2, 0.5 um, one per unit column |
| AVSS trunks | met2, met3 and met4, 8 um, left and right edges |
| VBN, VBC rails | met1, 1.0 um and 0.5 um, over the gates of each row |
| Common-source tracks | met3, 0.4 um, up to six per column |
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

Each cell has one met3 track in every column where it has units, and each
unit reaches its track through via1 and via2 on its drain pad. Below the
array the tracks of a cell end on one met2 bar of their own, and one met3
drop runs from the bar to the common source of the cell's switch pair. The
pairs are spread evenly along the edge and follow the mean column of their
cells, so the bars stay short. Every middle net (m_rRcC) and every
common-source net (CS0 to CS18) carries its schematic name as a label, so a
bench can probe it on the extracted array.

The ports are labelled on metal in the top cell as follows.

| Port | Layer | Place |
|---|---|---|
| AVSS | met2 | both edge trunks, at mid-height |
| VBN | met2 | vertical bar at the left edge |
| VBC | met2 | vertical bar at the right edge |
| IOUTP, IOUTN | met2 | left end of each output trunk |
| SWP0 to SWP18, SWN0 to SWN18 | met1 | gate pins at the bottom edge |

## 4. AVSS drop

Capacitance-only extraction cannot show the drop along AVSS, so the script
solves the drawn mesh for it: rail segments between straps, straps through
one via1 cut at each rail, rail ends into the trunks and the trunks in
parallel metals, with every unit sinking 2 mA / 255 and each trunk fed at
mid-height. Sheet and via resistances are read from the PDK's Magic
technology file (met1 and met2 0.125 ohm/sq, met3 and met4 0.047 ohm/sq,
4.5 ohm a via1 cut). The worst drop at a unit is 0.154 mV, against 0.2 mV
(`make gds`).

## 5. Results

DRC, LVS and extraction are run by `signoff run signoff/current_array.toml`
on the GDS, and the unit bench (`benches/unit.sp`) runs on the extracted
array. The results are listed below.

| Check or figure | Result | Run |
|---|---|---|
| DRC (KLayout deck and Magic full rules) | no violation | signoff run signoff/current_array.toml |
| LVS | 686 devices and 43 ports match | same |
| Extraction (capacitance only) | 2,582 fF of wiring in all | same |
| Script, DRC, LVS and extraction | 2.5 s for `make gds`, 11.6 s for `signoff run signoff/current_array.toml --only drc,lvs,pex` | same |
| unit_sigma, tt_1v80_27 | 0.556 % | same, extracted, 30 samples |
| unit_sigma, ss_1v62_m40 | 0.665 % | same, extracted, 30 samples |
| unit_sigma, ff_1v98_85 | 0.498 % | same, extracted, 30 samples |
| Output capacitance, IOUTP / IOUTN, tt_1v80_27 | 46.0 fF / 138.0 fF | signoff sim signoff/current_array.toml unit --corner tt_1v80_27 --samples 0, extracted |
| Output capacitance, ss_1v62_m40 | 47.2 fF / 132.4 fF | same at ss_1v62_m40 |
| Output capacitance, ff_1v98_85 | 44.8 fF / 158.7 fF | same at ff_1v98_85 |

The unit bench biases the array through replica diodes fed with the unit
current (16 separate devices of the unit source's size for VBN, one of the
cascode's size over a res_high_po shift for VBC), holds the outputs through
50 ohm at AVDD and steers the one-unit cell (cell 15) alone to IOUTP. The
output capacitance is taken at 100 MHz, one output driven at a time, and
includes the switch drains and, through the switches that are on, the
common-source nodes of those cells. IOUTN, with 18 cells on, is therefore the
larger. Both stay well inside the 0.3 pF budget.

## 6. Extracted array in the macro benches

The current_array cell in `signoff/csdac.toml` carries the layout key, so
every bench that instantiates it simulates the extraction. In the run folder
of `signoff sim signoff/csdac.toml crossing --corner tt_1v80_27`
(`build/signoff/csdac.sim.crossing/spec/crossing/tt_1v80_27/`), `run.sp`
includes `cells.spice`, whose second line reads `* current_array, extracted
by Magic`. Its `.subckt current_array` holds the 686 flat transistors with
their drawn sizes and 2,100 wiring capacitors (`Cw0` onwards) instead of the
schematic's unit and switch instances. That run, on the extracted array,
gave trim code 15, 2.012 mA full scale, a crossing 267 mV above switch
turn-on, a common-source dip of 6.2 mV, a stack margin of 110 mV and 0.344 ns
from CLK to the crossing. The tone and step benches also ran on the
extracted array at tt_1v80_27, as listed below.

| Figure | Value | Run |
|---|---|---|
| SFDR, bin 13 | 57.96 dBc | signoff sim signoff/csdac.toml tone --corner tt_1v80_27 |
| ENOB, bin 13 | 7.963 bit | same |
| Power | 4.890 mW | same |
| Full-scale settling | 1.139 ns | signoff sim signoff/csdac.toml step --corner tt_1v80_27 |

The other blocks in these runs are still schematic, so signoff prints the
rows as met on the schematic.

## 7. Planted fault

`tests/faults/unit_width.patch` draws the unit source at r3c3 0.4 um wider
than unit_source. The `[[fault]]` entry in `signoff/current_array.toml`
rebuilds the GDS with `make gds` in a copy, and LVS of current_array reports
the size mismatch (W = 4.4 um in the layout against 4 um in the schematic).
