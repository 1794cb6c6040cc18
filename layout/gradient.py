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
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "measure"))
from linearity import CODES, LINES, line_levels, linearity  # noqa: E402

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
