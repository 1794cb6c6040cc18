#!/usr/bin/env python3
# ============================================================================
# stimulus.py           code sequences for the tone and step benches
# ============================================================================
"""Writes the PWL sources that drive D7..D0 of the tone and step benches.

Each code is applied half a clock period after the rising edge at which the
logic samples it, with 50 ps edges, so the input register sees stable data.
"""

import math
import sys

PERIOD_NS = 2.5
EDGE_NS = 0.05
TONE_BIN = 13
TONE_SAMPLES = 128
TONE_CYCLES = 16 + TONE_SAMPLES


def tone_codes():
    codes = []
    for cycle in range(TONE_CYCLES):
        phase = 2 * math.pi * TONE_BIN * (cycle % TONE_SAMPLES) / TONE_SAMPLES
        codes.append(min(255, max(0, math.floor(127.5 + 127.5 * math.sin(phase) + 0.5))))
    return codes


def step_codes():
    # low, rise, high, fall, low: 8 cycles each
    return [0] * 8 + [255] * 8 + [0] * 8


def pwl_sources(codes, vdd="vdd"):
    lines = []
    for bit in range(7, -1, -1):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for cycle in range(1, len(codes)):
            old = (codes[cycle - 1] >> bit) & 1
            new = (codes[cycle] >> bit) & 1
            if old != new:
                start = cycle * PERIOD_NS - PERIOD_NS / 2
                points.append((start, old))
                points.append((start + EDGE_NS, new))
        pairs = [f"{time:.4f}n {{{vdd}*{level}}}" for time, level in points]
        lines.append(f"vd{bit} d{bit}_src 0 PWL(")
        for first in range(0, len(pairs), 6):
            lines.append("+ " + " ".join(pairs[first:first + 6]))
        lines.append("+ )")
        lines.append(f"rd{bit} d{bit}_src D{bit} 1k")
    return lines


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("tone", "step"):
        sys.exit("usage: stimulus.py tone|step OUTPUT")
    kind, output = sys.argv[1], sys.argv[2]
    codes = tone_codes() if kind == "tone" else step_codes()
    header = [f"* {kind} code sequence, written by benches/stimulus.py",
              f"* codes: {' '.join(str(code) for code in codes)}"]
    with open(output, "w") as handle:
        handle.write("\n".join(header + pwl_sources(codes)) + "\n")


if __name__ == "__main__":
    main()
