#!/usr/bin/env python3
# ============================================================================
# wiring.py             wiring capacitance of the array's common sources
# ============================================================================
"""Capacitance on the common-source nets of the extracted current_array.

Usage: python3 measure/wiring.py [NETLIST]

NETLIST defaults to $SIGNOFF_NETLIST. Every capacitor of the current_array
subcircuit with a terminal on a net counts towards that net, whatever the
other terminal is. Net names are compared without case, because Magic
writes the inner nets in lower case (cs3).
"""

import os
import re
import sys

CELLS = 19
MSB_CELLS = 15
SUBCIRCUIT = "current_array"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def fail(message):
    sys.stderr.write(f"wiring: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def value(text):
    """A SPICE number with an optional scale suffix, in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?",
                         text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(path):
    """Lines of the netlist with continuations joined, as (number, text)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    joined = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def capacitors(path):
    """Capacitors of the current_array subcircuit as (net, net, farad)."""
    found, inside, nets = False, False, set()
    result = []
    for number, line in statements(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == SUBCIRCUIT:
            found, inside = True, True
            nets.update(field.lower() for field in fields[2:])
            continue
        if not inside:
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if keyword.startswith("c"):
            try:
                farad = value(fields[3])
            except (IndexError, ValueError):
                fail(f"{path}:{number}: cannot read capacitor '{line.strip()}'")
            result.append((fields[1].lower(), fields[2].lower(), farad))
        nets.update(field.lower() for field in fields[1:] if "=" not in field)

    if not found:
        fail(f"{path}: no subcircuit {SUBCIRCUIT}")
    if inside:
        fail(f"{path}: subcircuit {SUBCIRCUIT} has no .ends")
    return result, nets


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def load_ff(caps, net):
    return sum(farad for first, second, farad in caps if net in (first, second)) * 1e15


def figures(path):
    caps, nets = capacitors(path)
    names = [f"cs{cell}" for cell in range(CELLS)] + ["ioutp", "ioutn"]
    for net in names:
        if net not in nets:
            fail(f"{path}: no net {net} in {SUBCIRCUIT}")

    loads = {net: load_ff(caps, net) for net in names}
    for net, load in loads.items():
        if load <= 0:
            fail(f"{path}: no capacitance on {net}")

    common = {f"cs{cell}" for cell in range(CELLS)}
    msb = [loads[f"cs{cell}"] for cell in range(MSB_CELLS)]
    coupling = sum(farad for first, second, farad in caps
                   if first in common and second in common and first != second) * 1e15
    result = [(f"cs{cell}_ff", loads[f"cs{cell}"]) for cell in range(CELLS)]
    result += [("cs_max_ff", max(msb)),
               ("cs_spread_pct", 100.0 * (max(msb) - min(msb)) / min(msb)),
               ("cs_coupling_ff", coupling),
               ("ioutp_ff", loads["ioutp"]),
               ("ioutn_ff", loads["ioutn"])]
    return result


def main(arguments):
    if len(arguments) > 1:
        fail("usage: wiring.py [NETLIST]")
    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_NETLIST"):
        path = os.environ["SIGNOFF_NETLIST"]
    else:
        fail("no netlist given and SIGNOFF_NETLIST is not set")

    for name, number in figures(path):
        print(f"{name} = {number:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
