#!/usr/bin/env python3
# ============================================================================
# floorplan.py          floor plan and LVS netlist of the current array
# ============================================================================
"""Write spice/current_array.spice, the LVS reference of the drawn array.

Run as `python3 layout/floorplan.py > spice/current_array.spice`. The layout
script places every unit from the netlist that this writes. With --search it
repeats the search that chose ORBIT_STEP and prints the table it finds.
"""

import random
import sys

from gradient import quadratic

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The 16 x 16 grid is 8 x 8 groups of 2 x 2 units. A group at distance a
# (columns) and b (rows) from the centre has mirror images in the other three
# quadrants, and the four form an orbit. Every MSB cell takes one orbit, so a
# linear gradient cancels in each cell. ORBIT_STEP[b][a] is the thermometer
# step of the orbit, chosen by --search for the least INL under a quadratic
# gradient; 0 marks the orbit of the LSB cells, whose mean squared radius is
# that of the whole grid.
ORBIT_STEP = [
    [5, 3, 1, 12],
    [9, 11, 15, 6],
    [14, 0, 7, 8],
    [13, 4, 2, 10],
]

# LSB orbit groups by quadrant, units by weight (0 is the spare dummy). The
# 8 and 4 unit cells sit in all four mirror positions and the 2 unit cell in
# two mirrored about the row axis. Each unit column of the orbit then holds
# at most two LSB cells, which is what its tracks can carry.
LSB_GROUP = {
    ("top", "left"): [[8, 4], [8, 2]],
    ("top", "right"): [[4, 8], [1, 8]],
    ("bottom", "left"): [[8, 2], [8, 4]],
    ("bottom", "right"): [[0, 8], [4, 8]],
}

# Cell index of each LSB weight: lines L15..L18 carry 1, 2, 4 and 8 units.
LSB_CELL = {1: 15, 2: 16, 4: 17, 8: 18}
SWITCH = {cell: "switch_pair" for cell in range(15)}
SWITCH.update({15: "switch_pair_lsb1", 16: "switch_pair_lsb2",
               17: "switch_pair_lsb4", 18: "switch_pair_lsb8"})
GRID = 16
HALF = GRID // 4

# Unit pitch of the drawn array in um, for the search only
PITCH_X = 6.0
PITCH_Y = 10.36


def orbit(row, col):
    """Orbit (a, b) and quadrant of the unit at grid row, col (0..15)."""
    group_col, group_row = col // 2, row // 2
    a = group_col - HALF if group_col >= HALF else HALF - 1 - group_col
    b = group_row - HALF if group_row >= HALF else HALF - 1 - group_row
    quadrant = ("top" if group_row < HALF else "bottom",
                "left" if group_col < HALF else "right")
    return a, b, quadrant


def unit_cell(row, col, table=ORBIT_STEP):
    """Cell index (0..18) of the unit at grid row, col, or None for a dummy."""
    a, b, quadrant = orbit(row, col)
    step = table[b][a]
    if step:
        return step - 1
    weight = LSB_GROUP[quadrant][row % 2][col % 2]
    return LSB_CELL[weight] if weight else None


def units(table=ORBIT_STEP):
    """(x, y, cell) of every active unit at the nominal pitch."""
    placed = []
    for row in range(GRID):
        for col in range(GRID):
            cell = unit_cell(row, col, table)
            if cell is not None:
                placed.append((col * PITCH_X, -row * PITCH_Y, cell))
    return placed


# ----------------------------------------------------------------------------
# Order search
# ----------------------------------------------------------------------------
# Random pair swaps from fixed seeds, a swap kept when the quadratic INL does
# not grow. The LSB orbit stays where the table has it.
def search(restarts=20, swaps=600, seed=1):
    rng = random.Random(seed)
    msb = [(a, b) for b in range(HALF) for a in range(HALF) if ORBIT_STEP[b][a]]

    def table_of(order):
        table = [[0] * HALF for _ in range(HALF)]
        for step, (a, b) in enumerate(order, 1):
            table[b][a] = step
        return table

    def cost(order):
        return quadratic(units(table_of(order)))

    best = None
    for _ in range(restarts):
        order = msb[:]
        rng.shuffle(order)
        score = cost(order)
        for _ in range(swaps):
            i, j = rng.randrange(len(order)), rng.randrange(len(order))
            order[i], order[j] = order[j], order[i]
            trial = cost(order)
            if trial <= score:
                score = trial
            else:
                order[i], order[j] = order[j], order[i]
        if best is None or score < best[0]:
            best = (score, table_of(order))
    return best


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def ring():
    """Grid positions of the dummy ring around the 16 x 16 array."""
    for col in range(-1, GRID + 1):
        yield -1, col
    for row in range(GRID):
        yield row, -1
        yield row, GRID
    for col in range(-1, GRID + 1):
        yield GRID, col


def name(row, col):
    return f"r{row + 1}c{col + 1}"


def netlist():
    ports = " ".join(f"SWP{cell} SWN{cell}" for cell in range(19))
    lines = [
        "* " + "=" * 76,
        "* current_array.spice   drawn current-cell array, the LVS reference",
        "* " + "=" * 76,
        "",
        "* Written by layout/floorplan.py from its floor plan; edit that",
        "* script and run it again rather than editing this file. Positions",
        "* count from the dummy ring, so r1c1 is the first unit of the grid.",
        "* Cell k is switched by data line Lk: cells 0..14 are thermometer steps",
        "* 1..15, cells 15..18 the LSB cells of 1, 2, 4 and 8 units.",
        "",
        ".subckt current_array AVSS VBN VBC IOUTP IOUTN",
        f"+ {ports}",
        "",
        "* " + "-" * 76,
        "* Switch pairs along the output edge",
        "* " + "-" * 76,
    ]
    for cell in range(19):
        lines.append(f"xsw{cell:<3} IOUTP IOUTN SWP{cell} SWN{cell} CS{cell} AVSS"
                     f"  {SWITCH[cell]}")

    lines += ["", "* " + "-" * 76, "* Unit sources and cascodes", "* " + "-" * 76,
              "* Each unit is its own instance, so each draws its own mismatch."]
    for row in range(GRID):
        for col in range(GRID):
            cell = unit_cell(row, col)
            unit = name(row, col)
            if cell is None:
                lines.append(f"xsrc_{unit} AVSS AVSS AVSS unit_source")
                lines.append(f"xcas_{unit} AVSS AVSS AVSS AVSS unit_cascode")
            else:
                lines.append(f"xsrc_{unit} m_{unit} VBN AVSS unit_source")
                lines.append(f"xcas_{unit} CS{cell} VBC m_{unit} AVSS unit_cascode")

    lines += ["", "* " + "-" * 76, "* Dummy ring", "* " + "-" * 76,
              "* Gates and middle diffusions sit at AVSS, so LVS drops them as",
              "* shorted dummies."]
    for row, col in ring():
        unit = name(row, col)
        lines.append(f"xsrc_{unit} AVSS AVSS AVSS unit_source")
        lines.append(f"xcas_{unit} AVSS AVSS AVSS AVSS unit_cascode")

    lines += ["", ".ends current_array"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["--search"]:
        (inl, dnl), table = search()
        print("ORBIT_STEP = [")
        for row in table:
            print("    [" + ", ".join(f"{step}" for step in row) + "],")
        print("]")
        print(f"quadratic INL {inl:.4f} LSB, DNL {dnl:.4f} LSB")
    elif sys.argv[1:]:
        sys.exit("usage: floorplan.py [--search]")
    else:
        print(netlist(), end="")
