#!/usr/bin/env python3
# ============================================================================
# logic_window.py          clock-to-output window of the logic from Liberty
# ============================================================================
"""Print the least and greatest delay from the CLK pin to an output line.

The path is two levels of clkbuf_4, the output register flop (dfxtp_1) and
a buf_4 output buffer. Delays are read from the sky130_fd_sc_hd
Liberty tables by bilinear interpolation, with each stage's output
transition fed to the next stage.
"""

import os
import re
import sys

import numpy as np

LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib")
PREFIX = "sky130_fd_sc_hd__"

FAST = ["ff_n40C_1v95", "ff_100C_1v95"]
SLOW = ["ss_n40C_1v60", "ss_100C_1v60"]

# ----------------------------------------------------------------------------
# Path assumptions (ns, pF)
# ----------------------------------------------------------------------------
CLOCK_TRANSITION = 0.10      # edge at the CLK pin
TREE_FANOUT      = 4         # second-level buffers on the root
FLOPS_PER_BUFFER = 8         # 29 flops over four leaf buffers
WIRE_TREE        = 0.010     # wire on each clock tree net
WIRE_Q           = 0.003     # flop to output buffer
LOAD_OUTPUT      = 0.020     # route to the cell flip-flop and its D input
DERATE           = 0.05      # the flow's early and late derate
OUTPUT_FLOP      = "dfxtp_1" # output register, synchronous reset


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------
TOKEN = re.compile(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"\\]+')


def parse(tokens, position):
    """Read group contents up to the closing brace; return (node, position)."""
    node = {"attributes": {}, "groups": []}
    while position < len(tokens) and tokens[position] != "}":
        name = tokens[position]
        position += 1
        if tokens[position] == ":":
            node["attributes"][name] = tokens[position + 1].strip('"')
            position += 3
            continue
        arguments = []
        position += 1
        while tokens[position] != ")":
            if tokens[position] != ",":
                arguments.append(tokens[position].strip('"'))
            position += 1
        position += 1
        if tokens[position] == "{":
            child, position = parse(tokens, position + 1)
            child["type"], child["arguments"] = name, arguments
            node["groups"].append(child)
            position += 1
        else:
            node["attributes"][name] = arguments
            position += 1
    return node, position


def read_cell(corner, cell):
    path = os.path.join(LIBRARY, f"{PREFIX}{corner}.lib")
    with open(path) as handle:
        text = handle.read()
    start = text.index(f'cell ("{PREFIX}{cell}")')
    opening = text.index("{", start)
    depth, end = 0, opening
    for end in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    tokens = TOKEN.findall(text[opening + 1:end])
    return parse(tokens, 0)[0]


def pin(cell, name):
    return next(g for g in cell["groups"]
                if g["type"] == "pin" and g["arguments"] == [name])


def arc(cell, output, related, kind):
    return next(g for g in pin(cell, output)["groups"]
                if g["type"] == "timing"
                and g["attributes"].get("related_pin") == related
                and g["attributes"].get("timing_type", "combinational") == kind)


def lookup(timing, table, transition, load):
    group = next(g for g in timing["groups"] if g["type"] == table)
    rows = np.array([float(x) for x in group["attributes"]["index_1"][0].split(",")])
    columns = np.array([float(x) for x in group["attributes"]["index_2"][0].split(",")])
    values = np.array([[float(x) for x in row.split(",")]
                       for row in group["attributes"]["values"]])
    i = int(np.clip(np.searchsorted(rows, transition) - 1, 0, len(rows) - 2))
    j = int(np.clip(np.searchsorted(columns, load) - 1, 0, len(columns) - 2))
    u = (transition - rows[i]) / (rows[i + 1] - rows[i])
    v = (load - columns[j]) / (columns[j + 1] - columns[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def capacitance(cell, name):
    return float(pin(cell, name)["attributes"]["capacitance"])


# ----------------------------------------------------------------------------
# Path delay
# ----------------------------------------------------------------------------
def path_delays(corner):
    """Delays in ns of a rising and a falling line at one corner."""
    clock_buffer = read_cell(corner, "clkbuf_4")
    output_buffer = read_cell(corner, "buf_4")
    flop = read_cell(corner, OUTPUT_FLOP)

    buffer_input = capacitance(clock_buffer, "A")
    clock_input = capacitance(flop, "CLK")
    loads = [TREE_FANOUT * buffer_input + WIRE_TREE,
             FLOPS_PER_BUFFER * clock_input + WIRE_TREE]

    # Clock tree, rising edge
    tree = arc(clock_buffer, "X", "A", "combinational")
    transition, insertion = CLOCK_TRANSITION, 0.0
    for load in loads:
        insertion += lookup(tree, "cell_rise", transition, load)
        transition = lookup(tree, "rise_transition", transition, load)

    delays = []
    buffer = arc(output_buffer, "X", "A", "combinational")
    q_load = capacitance(output_buffer, "A") + WIRE_Q
    launch = arc(flop, "Q", "CLK", "rising_edge")
    for edge in ("rise", "fall"):
        clock_to_q = lookup(launch, f"cell_{edge}", transition, q_load)
        q_transition = lookup(launch, f"{edge}_transition", transition, q_load)
        drive = lookup(buffer, f"cell_{edge}", q_transition, LOAD_OUTPUT)
        delays.append(insertion + clock_to_q + drive)
    return delays


def main():
    least = min(min(path_delays(corner)) for corner in FAST)
    greatest = max(max(path_delays(corner)) for corner in SLOW)
    print(f"logic_delay_least_raw_ns    = {least:.3f}")
    print(f"logic_delay_greatest_raw_ns = {greatest:.3f}")
    print(f"logic_delay_min_ns          = {least * (1 - DERATE):.3f}")
    print(f"logic_delay_max_ns          = {greatest * (1 + DERATE):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
