#!/usr/bin/env python3
# ============================================================================
# current_array.py      writes the current_array netlist from its floor plan
# ============================================================================
"""Write spice/current_array.spice, the LVS reference of the drawn array.

Run as `python3 spice/current_array.py > spice/current_array.spice`. The
layout script places the units from the same block order and LSB block map.
"""

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# BLOCK_STEP[row][col] is the thermometer step switched by that 4 x 4 block;
# 0 marks the block of the four LSB cells.
BLOCK_STEP = [
    [4, 12, 14, 6],
    [8, 0, 2, 10],
    [11, 3, 1, 9],
    [7, 15, 13, 5],
]

# Units of the LSB block by cell weight; 0 is the spare dummy. Each weight is
# placed symmetrically about the block centre.
LSB_BLOCK = [
    [8, 4, 4, 8],
    [2, 8, 8, 0],
    [1, 8, 8, 2],
    [8, 4, 4, 8],
]

# Cell index of each LSB weight: lines L15..L18 carry 1, 2, 4 and 8 units.
LSB_CELL = {1: 15, 2: 16, 4: 17, 8: 18}
SWITCH = {cell: "switch_pair" for cell in range(15)}
SWITCH.update({15: "switch_pair_lsb1", 16: "switch_pair_lsb2",
               17: "switch_pair_lsb4", 18: "switch_pair_lsb8"})
GRID = 16


def unit_cell(row, col):
    """Cell index (0..18) of the unit at grid row, col, or None for a dummy."""
    step = BLOCK_STEP[row // 4][col // 4]
    if step:
        return step - 1
    weight = LSB_BLOCK[row % 4][col % 4]
    return LSB_CELL[weight] if weight else None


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
        "* Written by spice/current_array.py from its floor plan; edit that",
        "* script and run it again rather than editing this file. Positions",
        "* count from the dummy ring, so r1c1 is the first unit of the grid.",
        "* Cell k is switched by data line Lk: cells 0..14 are thermometer steps",
        "* 1..15, cells 15..18 the LSB cells of 1, 2, 4 and 8 units.",
        "",
        f".subckt current_array AVSS VBN VBC IOUTP IOUTN",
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
    print(netlist(), end="")
