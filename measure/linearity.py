#!/usr/bin/env python3
# ============================================================================
# linearity.py             endpoint INL and DNL of the static transfer
# ============================================================================
"""Endpoint INL and DNL from the static benches.

The benches write ngspice wrdata files of the vectors step, Idiff (A) and
readout, in that order, so every row holds x/y pairs and columns 2, 4 and 6
are read. Only rows with readout = 1 count, one for each step:

  cells.dat   20 cell states: every cell off, then line k alone on (k = 0..18)
  codes.dat   256 codes, or the 32 carry codes with the code as the step

Usage: python3 measure/linearity.py cells|codes|compare|carry [FOLDER]

cells builds the 256 codes from the cell states, codes reads them directly,
and compare reads both files of one run and also prints the largest
difference between the two transfers. carry does the same with the carry
codes of the transfer bench, in its order: 16k for k = 0 to 15, then 255 - 16k
for k = 0 to 15, which holds both sides of every MSB carry. FOLDER defaults
to $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

CODES = 256
STATES = 20
LINES = 19
CARRY_CODES = [16 * k for k in range(16)] + [255 - 16 * k for k in range(16)]


def fail(message):
    sys.stderr.write(f"linearity: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def read_steps(path, count, expected=None):
    """Return the Idiff read at steps 0 to COUNT - 1, one value a step.

    EXPECTED, a list of steps, takes the place of 0 to COUNT - 1.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    steps, currents = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            fail(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) != 6:
            fail(f"{path}:{number}: {len(values)} columns, expected step, Idiff and readout pairs")
        if not np.all(np.isfinite(values)):
            fail(f"{path}:{number}: value is not finite")
        step, current, readout = values[1], values[3], values[5]
        if readout not in (0.0, 1.0):
            fail(f"{path}:{number}: readout {readout} is neither 0 nor 1")
        if readout == 0.0:
            continue
        if abs(step - round(step)) > 1e-6:
            fail(f"{path}:{number}: step {step} is not an integer")
        steps.append(round(step))
        currents.append(current)

    if expected is None:
        expected = list(range(count))
    if steps != expected:
        fail(f"{path}: {len(steps)} steps read from {steps[:1]} to {steps[-1:]}, "
             f"expected {len(expected)} steps from {expected[0]} to {expected[-1]} once each")
    return np.array(currents)


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
def line_levels(code):
    """The nineteen data lines of a code: thermometer steps, then LSB cells."""
    thermometer = [1 if (code >> 4) > line else 0 for line in range(15)]
    return thermometer + [(code >> bit) & 1 for bit in range(4)]


def from_cells(states):
    """The 256 codes built from every cell off (state 0) and each cell alone."""
    off = states[0]
    cell = states[1:] - off
    levels = np.array([line_levels(code) for code in range(CODES)])
    return off + levels @ cell


def linearity(current):
    """INL and DNL in LSB after removing offset and gain through the ends."""
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb == 0:
        fail("code 0 and code 255 give the same current")
    steps = (current - current[0]) / lsb
    inl = steps - np.arange(CODES)
    dnl = np.diff(steps) - 1
    return inl, dnl


def peaks(current, suffix=""):
    inl, dnl = linearity(current)
    print(f"inl{suffix}_peak_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl{suffix}_peak_lsb = {np.max(np.abs(dnl)):.4f}")
    return inl


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in ("cells", "codes", "compare", "carry"):
        fail("usage: linearity.py cells|codes|compare|carry [FOLDER]")
    if len(arguments) == 2:
        folder = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        fail("no folder given and SIGNOFF_DIR is not set")
    mode = arguments[0]

    if mode == "cells":
        peaks(from_cells(read_steps(os.path.join(folder, "cells.dat"), STATES)))
    elif mode == "codes":
        peaks(read_steps(os.path.join(folder, "codes.dat"), CODES))
    elif mode == "compare":
        swept = read_steps(os.path.join(folder, "codes.dat"), CODES)
        built = from_cells(read_steps(os.path.join(folder, "cells.dat"), STATES))
        inl_swept = peaks(swept)
        inl_built = peaks(built, "_cells")
        lsb = (swept[-1] - swept[0]) / (CODES - 1)
        print(f"cells_current_error_lsb = {np.max(np.abs(built - swept)) / abs(lsb):.4f}")
        print(f"cells_inl_error_lsb = {np.max(np.abs(inl_built - inl_swept)):.4f}")
    else:
        swept = read_steps(os.path.join(folder, "codes.dat"), len(CARRY_CODES), CARRY_CODES)
        built = from_cells(read_steps(os.path.join(folder, "cells.dat"), STATES))
        peaks(built, "_cells")
        ends = dict(zip(CARRY_CODES, swept))
        lsb = (ends[CODES - 1] - ends[0]) / (CODES - 1)
        if lsb == 0:
            fail("code 0 and code 255 give the same current")
        error = np.max(np.abs(built[CARRY_CODES] - swept)) / abs(lsb)
        print(f"carry_codes = {len(CARRY_CODES)}")
        print(f"cells_current_error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
