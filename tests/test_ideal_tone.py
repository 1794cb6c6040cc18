# ============================================================================
# test_ideal_tone.py       ideal zero-order hold of the tone bench's codes
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stimulus  # noqa: E402

POINTS_PER_PERIOD = 32
STEP = 2.5e-9 / POINTS_PER_PERIOD


def ideal_tone(path, scale=1.0):
    """The last 128 codes of the tone bench, each held for one clock period."""
    codes = np.array(stimulus.tone_codes()[-stimulus.TONE_SAMPLES:], dtype=float)
    held = scale * np.repeat(2 * codes - 255, POINTS_PER_PERIOD)
    with open(path, "w") as handle:
        for index, value in enumerate(held):
            handle.write(f" {20e-9 + index * STEP:.10e} {value:.10e}\n")
    return path


def figures(path):
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "spectrum.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# ----------------------------------------------------------------------------
# Ideal converter
# ----------------------------------------------------------------------------
# These are the figures that the datasheet gives beside every measured SFDR
# and ENOB, so the transistor figures can be read against the quantisation of
# the codes themselves.
@pytest.mark.parametrize("scale", [0.4e-3, -1.0])
def test_ideal_hold(tmp_path, scale):
    result = figures(ideal_tone(tmp_path / "tone.dat", scale))
    assert result["sfdr_dbc"] == pytest.approx(58.23, abs=0.005)
    assert result["enob_bits"] == pytest.approx(8.011, abs=0.0005)
