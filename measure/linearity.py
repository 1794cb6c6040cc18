#!/usr/bin/env python3
# ============================================================================
# linearity.py             endpoint INL and DNL of the static transfer
# ============================================================================
"""Endpoint INL and DNL from the static bench.

The input is ngspice wrdata output of the vectors code and Idiff (A), in that
order, with any further vectors after them, so every row holds x/y pairs and
columns 2 and 4 are read. Rows that repeat a code, as an inner clock sweep
writes them, are reduced to the last row of that code.

Usage: python3 measure/linearity.py [FILE]   (default $SIGNOFF_DIR/static.dat)
"""

import os
import sys

import numpy as np

CODES = 256


def fail(message):
    sys.stderr.write(f"linearity: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def read_transfer(path):
    """Return the Idiff of codes 0 to 255, one value a code."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    codes, currents = [], []
    width = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            fail(f"{path}:{number}: not a number in '{line.strip()}'")
        if width is None:
            width = len(values)
        if len(values) != width or width < 4 or width % 2:
            fail(f"{path}:{number}: {len(values)} columns, expected pairs like the first row")
        if not np.all(np.isfinite(values)):
            fail(f"{path}:{number}: value is not finite")
        code = round(values[1])
        if abs(values[1] - code) > 1e-6:
            fail(f"{path}:{number}: code {values[1]} is not an integer")
        if codes and code < codes[-1]:
            fail(f"{path}:{number}: code {code} after code {codes[-1]}")
        if codes and code == codes[-1]:
            currents[-1] = values[3]
        else:
            codes.append(code)
            currents.append(values[3])

    if codes != list(range(CODES)):
        fail(f"{path}: {len(codes)} codes from {codes[:1]} to {codes[-1:]}, "
             f"expected 0 to {CODES - 1} in steps of one")
    return np.array(currents)


# ----------------------------------------------------------------------------
# Endpoint INL and DNL
# ----------------------------------------------------------------------------
def linearity(current):
    """INL and DNL in LSB after removing offset and gain through the ends."""
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb == 0:
        fail("code 0 and code 255 give the same current")
    steps = (current - current[0]) / lsb
    inl = steps - np.arange(CODES)
    dnl = np.diff(steps) - 1
    return inl, dnl


def main(arguments):
    if len(arguments) > 1:
        fail("usage: linearity.py [FILE]")
    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "static.dat")
    else:
        fail("no file given and SIGNOFF_DIR is not set")

    inl, dnl = linearity(read_transfer(path))
    print(f"inl_peak_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_peak_lsb = {np.max(np.abs(dnl)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
