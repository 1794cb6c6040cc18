#!/usr/bin/env python3
# ============================================================================
# spectrum.py              SFDR, SINAD and ENOB of the coherent tone
# ============================================================================
"""SFDR, SINAD and ENOB of the tone bench.

The input is ngspice wrdata output of one vector after linearize, so every
row holds time and the differential output, and further x/y pairs are
ignored. The last 4096 points (128 clock periods at 32 points a period) are
transformed without a window, and bins 1 to 64 are read with the tone in
bin 13, or in the bin given with --bin.

Usage: python3 measure/spectrum.py [--bin N] [FILE]   (default $SIGNOFF_DIR/tone.dat)
"""

import os
import sys

import numpy as np

POINTS = 4096
SIGNAL_BIN = 13
LAST_BIN = 64


def fail(message):
    sys.stderr.write(f"spectrum: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def read_record(path):
    """Return the last POINTS samples, checked for a uniform time step."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    rows = []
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
        if len(values) != width or width < 2 or width % 2:
            fail(f"{path}:{number}: {len(values)} columns, expected pairs like the first row")
        if not np.all(np.isfinite(values)):
            fail(f"{path}:{number}: value is not finite")
        rows.append(values[:2])

    if len(rows) < POINTS:
        fail(f"{path}: {len(rows)} points, at least {POINTS} needed")
    record = np.array(rows[-POINTS:])

    # A step that strays shows a record that linearize did not resample.
    steps = np.diff(record[:, 0])
    if steps[0] <= 0 or np.max(np.abs(steps - steps[0])) > 1e-3 * steps[0]:
        fail(f"{path}: time steps are not uniform")
    return record[:, 1]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(samples, signal_bin=SIGNAL_BIN):
    if not 1 <= signal_bin < LAST_BIN:
        fail(f"tone bin {signal_bin} outside 1 to {LAST_BIN - 1}")
    power = np.abs(np.fft.rfft(samples)) ** 2
    zone = power[1:LAST_BIN + 1]
    signal = power[signal_bin]
    others = np.delete(zone, signal_bin - 1)
    if signal == 0 or np.sum(others) == 0:
        fail("no tone, or nothing beside it, in bins 1 to 64")
    sfdr = 10 * np.log10(signal / np.max(others))
    sinad = 10 * np.log10(signal / np.sum(others))
    return sfdr, sinad, (sinad - 1.76) / 6.02


def main(arguments):
    signal_bin = SIGNAL_BIN
    if arguments[:1] == ["--bin"]:
        if len(arguments) < 2 or not arguments[1].isdigit():
            fail("--bin needs a whole number")
        signal_bin = int(arguments[1])
        arguments = arguments[2:]
    if len(arguments) > 1:
        fail("usage: spectrum.py [--bin N] [FILE]")
    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "tone.dat")
    else:
        fail("no file given and SIGNOFF_DIR is not set")

    sfdr, sinad, enob = figures(read_record(path), signal_bin)
    print(f"sfdr_dbc = {sfdr:.2f}")
    print(f"sinad_db = {sinad:.2f}")
    print(f"enob_bits = {enob:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
