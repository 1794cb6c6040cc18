#!/usr/bin/env python3
# ============================================================================
# gradient.py           INL and DNL of the array under process gradients
# ============================================================================
"""Endpoint INL and DNL that linear and quadratic gradients leave.

Each active unit is a position (x, y) in um and the cell that it belongs
to. A linear gradient changes the unit current by 1 % across the extent of
the active units along its direction, and the worst direction over half a
turn is kept. A quadratic gradient changes it by 1 % from the centre of the
active units to the farthest one, as the square of the distance.

Usage: python3 layout/gradient.py LAYOUT [NETLIST]

LAYOUT is the drawn array in GDS, which Magic flattens and extracts in a
scratch folder, or a .ext file that Magic has already written. The units
are read from the extracted devices alone. NETLIST, an extracted SPICE
netlist of current_array, must give every middle net the same cell.
"""

import math
import os
import re
import shlex
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "measure"))
from linearity import CODES, LINES, line_levels, linearity  # noqa: E402
from wiring import statements as netlist_statements  # noqa: E402

GRADIENT = 0.01
DIRECTIONS = 180
LEVELS = np.array([line_levels(code) for code in range(CODES)])


# ----------------------------------------------------------------------------
# Transfer under a gradient
# ----------------------------------------------------------------------------
def transfer(cells, factors):
    """Output current of every code, in units, from per-unit factors."""
    currents = np.zeros(LINES)
    np.add.at(currents, cells, factors)
    return LEVELS @ currents


def peaks(cells, factors):
    inl, dnl = linearity(transfer(cells, factors))
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def positions(units):
    x = np.array([unit[0] for unit in units], dtype=float)
    y = np.array([unit[1] for unit in units], dtype=float)
    cells = np.array([unit[2] for unit in units], dtype=int)
    return x - (x.min() + x.max()) / 2.0, y - (y.min() + y.max()) / 2.0, cells


def quadratic(units):
    """INL and DNL, in LSB, under the quadratic gradient."""
    dx, dy, cells = positions(units)
    radius2 = dx * dx + dy * dy
    return peaks(cells, 1.0 + GRADIENT * radius2 / radius2.max())


def figures(units):
    """Worst linear INL and the quadratic INL and DNL, in LSB.

    UNITS is a list of (x, y, cell) for every active unit.
    """
    dx, dy, cells = positions(units)
    linear = 0.0
    for step in range(DIRECTIONS):
        angle = math.pi * step / DIRECTIONS
        along = dx * math.cos(angle) + dy * math.sin(angle)
        factors = 1.0 + GRADIENT * along / (along.max() - along.min())
        linear = max(linear, peaks(cells, factors)[0])
    return (linear, *quadratic(units))

# ----------------------------------------------------------------------------
# Units from the drawn layout
# ----------------------------------------------------------------------------
UNIT_MODEL = "sky130_fd_pr__nfet_01v8"
UNIT_COUNTS = {cell: 16 for cell in range(15)}
UNIT_COUNTS.update({15: 1, 16: 2, 17: 4, 18: 8})
ACTIVE_UNITS = sum(UNIT_COUNTS.values())

MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
extract no all
extract all
quit -noprompt
"""


def fail(message):
    sys.stderr.write(f"gradient: {message}\n")
    sys.exit(1)


def extract(gds, folder):
    """Flatten and extract the top cell of GDS in FOLDER; return the .ext path."""
    cell = os.path.splitext(os.path.basename(gds))[0]
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), cell=cell))

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = os.path.join(pdk, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    log = os.path.join(folder, "extract.log")
    with open(log, "w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
            env=dict(os.environ, PDK_ROOT=pdk))
    ext = os.path.join(folder, f"{cell}_flat.ext")
    if result.returncode != 0 or not os.path.isfile(ext):
        fail(f"Magic did not extract {gds} (exit {result.returncode}), see {log}")
    return ext


def read_devices(path):
    """Every nfet_01v8 of a .ext file as (x, y, w, l, gate, terminals).

    x, y is the lower left corner of the gate, and x, y, w and l are in um.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    unit_um = None
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        try:
            if fields[0] == "scale":
                # The length unit is given in 1e-8 um (500000 for the 5 nm grid).
                unit_um = float(fields[3]) * 1e-8
            if fields[0] != "device":
                continue
            tokens = shlex.split(line)
            if tokens[2] != UNIT_MODEL:
                continue
            if unit_um is None:
                fail(f"{where}: device before the scale line")
            if tokens[1] not in ("msubckt", "subckt"):
                fail(f"{where}: {UNIT_MODEL} extracted as '{tokens[1]}', expected a subcircuit")
            x, y = int(tokens[3]) * unit_um, int(tokens[4]) * unit_um
            index = 7
            sizes = {}
            while "=" in tokens[index]:
                key, value = tokens[index].split("=", 1)
                sizes[key] = float(value) * unit_um
                index += 1
            nodes = tokens[index + 1:]
            if len(nodes) % 3 or len(nodes) < 9:
                fail(f"{where}: expected gate and two terminals, each with length and attributes")
            names = nodes[0::3]
            devices.append((x, y, sizes["w"], sizes["l"], names[0], names[1:]))
        except (IndexError, ValueError, KeyError):
            fail(f"{where}: cannot read '{line.strip()}'")
    if unit_um is None:
        fail(f"{path}: no scale line")
    return devices


def unit_map(devices, path):
    """Active units of DEVICES as {middle net: (x, y, cell)}, from source centres."""
    sources, cascodes = {}, []
    for x, y, width, length, gate, terminals in devices:
        gate = gate.upper()
        if gate == "AVSS":
            continue
        if len(terminals) != 2:
            fail(f"{path}: device at {x:.3f}, {y:.3f} um has {len(terminals)} terminals")
        if gate == "VBN":
            middle = [net for net in terminals if net.upper() != "AVSS"]
            if len(middle) != 1:
                fail(f"{path}: source at {x:.3f}, {y:.3f} um does not run from AVSS to a middle net")
            # The point that Magic gives is the gate's lower left corner. The
            # source gate must be square, so that its centre lies half a side
            # up and across at either orientation.
            if abs(width - length) > 1e-6:
                fail(f"{path}: source at {x:.3f}, {y:.3f} um is not square (W {width}, L {length})")
            if middle[0] in sources:
                fail(f"{path}: middle net {middle[0]} has more than one source")
            sources[middle[0]] = (x + width / 2.0, y + length / 2.0)
        elif gate == "VBC":
            cascodes.append((x, y, terminals))
        else:
            fail(f"{path}: device at {x:.3f}, {y:.3f} um has its gate on {gate}")

    cells = {}
    for x, y, terminals in cascodes:
        middle = [net for net in terminals if net in sources]
        if len(middle) != 1:
            fail(f"{path}: cascode at {x:.3f}, {y:.3f} um meets {len(middle)} source units")
        drain = terminals[1] if terminals[0] == middle[0] else terminals[0]
        match = re.fullmatch(r"CS(\d+)", drain, re.IGNORECASE)
        if not match or int(match.group(1)) not in UNIT_COUNTS:
            fail(f"{path}: cascode at {x:.3f}, {y:.3f} um drains into {drain}, not CS0 to CS18")
        if middle[0] in cells:
            fail(f"{path}: middle net {middle[0]} has more than one cascode")
        cells[middle[0]] = int(match.group(1))

    missing = sorted(set(sources) - set(cells))
    if missing:
        fail(f"{path}: {len(missing)} source units have no cascode, first {missing[0]}")
    return {middle: (*sources[middle], cells[middle]) for middle in sources}


def read_units(path):
    """Active units of a .ext file as (x, y, cell), in order of middle net."""
    units = unit_map(read_devices(path), path)
    return [units[middle] for middle in sorted(units)]


def netlist_cells(path):
    """Cell of every middle net in the current_array of an extracted netlist."""
    devices, inside, found = [], False, False
    for _, line in netlist_statements(path):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1:2] == ["current_array"]:
            inside = found = True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x") and len(fields) > 5 and fields[5] == UNIT_MODEL:
            sizes = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            try:
                width, length = float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                fail(f"{path}: cannot read the size of '{line.strip()}'")
            devices.append((0.0, 0.0, width, length, fields[2], [fields[1], fields[3]]))
    if not found:
        fail(f"{path}: no subcircuit current_array")
    units = unit_map(devices, path)
    return {middle.lower(): unit[2] for middle, unit in units.items()}


def check_counts(units):
    """Fail unless UNITS holds exactly the units of every cell."""
    if len(units) != ACTIVE_UNITS:
        fail(f"{len(units)} active units, expected {ACTIVE_UNITS}")
    for cell, expected in UNIT_COUNTS.items():
        count = sum(1 for unit in units if unit[2] == cell)
        if count != expected:
            fail(f"cell {cell} has {count} units, expected {expected}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: gradient.py LAYOUT.gds|LAYOUT.ext [NETLIST]")
    layout = arguments[0]
    if not os.path.isfile(layout):
        fail(f"no file {layout}")

    if layout.endswith(".ext"):
        ext = layout
        units = unit_map(read_devices(ext), ext)
    elif os.environ.get("SIGNOFF_DIR"):
        ext = extract(layout, os.environ["SIGNOFF_DIR"])
        units = unit_map(read_devices(ext), ext)
    else:
        with tempfile.TemporaryDirectory() as folder:
            ext = extract(layout, folder)
            units = unit_map(read_devices(ext), ext)
    check_counts(list(units.values()))

    # The extracted netlist, when given, must join the same middle nets to
    # the same cells, so that the figures belong to the circuit under test.
    if len(arguments) == 2:
        drawn = {middle.lower(): unit[2] for middle, unit in units.items()}
        extracted = netlist_cells(arguments[1])
        if drawn != extracted:
            differ = sorted(net for net in set(drawn) | set(extracted)
                            if drawn.get(net) != extracted.get(net))
            fail(f"{len(differ)} middle nets differ between {ext} and {arguments[1]}, first {differ[0]}")

    linear, quadratic_inl, quadratic_dnl = figures([units[middle] for middle in sorted(units)])
    print(f"linear_inl_lsb = {linear:.4f}")
    print(f"quadratic_inl_lsb = {quadratic_inl:.4f}")
    print(f"quadratic_dnl_lsb = {quadratic_dnl:.4f}")
    print(f"units = {len(units)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
