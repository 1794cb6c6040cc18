#!/usr/bin/env python3
# ============================================================================
# stimulus.py           code sequences for the tone and step benches
# ============================================================================
"""Writes the PWL sources of the tone, step and static benches.

The tone and step benches drive D7..D0 of the logic. The static bench drives
the nineteen data lines of the core directly, decoded from each code as the
logic's output register would. Each code is applied half a clock period
before the rising edge that samples it, with 50 ps edges.
"""

import math
import sys

PERIOD_NS = 2.5
PERIOD_STATIC_NS = 5.0
EDGE_NS = 0.05
TONE_BIN = 13
TONE_SAMPLES = 128
TONE_WARMUP = 8
TONE_CYCLES = TONE_WARMUP + TONE_SAMPLES


def tone_codes(tone_bin=TONE_BIN):
    codes = []
    for cycle in range(TONE_CYCLES):
        phase = 2 * math.pi * tone_bin * (cycle % TONE_SAMPLES) / TONE_SAMPLES
        codes.append(min(255, max(0, math.floor(127.5 + 127.5 * math.sin(phase) + 0.5))))
    return codes


def static_codes():
    # one cycle at code 0, then every code once, rising
    return [0] + list(range(256))


def line_levels(code):
    """The nineteen data lines of a code: thermometer steps, then LSB cells."""
    thermometer = [1 if (code >> 4) > line else 0 for line in range(15)]
    return thermometer + [(code >> bit) & 1 for bit in range(4)]


def pwl_source(name, node, pin, levels, period_ns, vdd="vdd"):
    """A PWL source of 0/1 levels a clock period through 1 kohm to PIN."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = cycle * period_ns - period_ns / 2
            points.append((start, levels[cycle - 1]))
            points.append((start + EDGE_NS, levels[cycle]))
    pairs = [f"{time:.4f}n {{{vdd}*{level}}}" for time, level in points]
    lines = [f"v{name} {node} 0 PWL("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[first:first + 6]))
    lines += ["+ )", f"r{name} {node} {pin} 1k"]
    return lines


def line_sources(codes):
    lines = []
    for line in range(19):
        levels = [line_levels(code)[line] for code in codes]
        lines += pwl_source(f"l{line}", f"l{line}_src", f"L{line}", levels, PERIOD_STATIC_NS)
    return lines


def step_codes():
    # reset and low, then high and low again: 6, 4 and 4 cycles
    return [0] * 6 + [255] * 4 + [0] * 4


def pwl_sources(codes):
    lines = []
    for bit in range(7, -1, -1):
        levels = [(code >> bit) & 1 for code in codes]
        lines += pwl_source(f"d{bit}", f"d{bit}_src", f"D{bit}", levels, PERIOD_NS)
    return lines


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("tone", "step", "static"):
        sys.exit("usage: stimulus.py tone|step|static OUTPUT")
    kind, output = sys.argv[1], sys.argv[2]
    codes = {"tone": tone_codes, "step": step_codes, "static": static_codes}[kind]()
    sources = line_sources(codes) if kind == "static" else pwl_sources(codes)
    header = [f"* {kind} code sequence, written by benches/stimulus.py",
              f"* codes: {' '.join(str(code) for code in codes)}"]
    with open(output, "w") as handle:
        handle.write("\n".join(header + sources) + "\n")


if __name__ == "__main__":
    main()
