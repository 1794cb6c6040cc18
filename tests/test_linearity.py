# ============================================================================
# test_linearity.py        known transfers through measure/linearity.py
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "linearity.py"
CODES = np.arange(256)
ILSB = 2.0e-3 / 255


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def write(path, steps, offset=-1.0e-3, lsb=ILSB, repeats=1):
    """Write a transfer in LSB steps as wrdata pairs: code, Idiff, one state."""
    current = offset + lsb * np.asarray(steps, dtype=float)
    with open(path, "w") as handle:
        for code, value in zip(CODES, current):
            for clock in np.linspace(0, 1.8, repeats):
                # Earlier points of an inner sweep carry a wrong current.
                shown = value if clock == 1.8 or repeats == 1 else 0.0
                handle.write(f" {clock:.8e} {code:.8e} {clock:.8e} {shown:.8e}"
                             f" {clock:.8e} {1.0:.8e}\n")
    return path


# ----------------------------------------------------------------------------
# Known transfers
# ----------------------------------------------------------------------------
def step_and_bow():
    """A +0.4 LSB step at code 128 on a 0.3 LSB bow, both ends exact.

    The step is paid back by a gain of 1 - 0.4/255, so DNL(128) is
    0.4 - 0.4/255 and INL(128) is 0.4 - 0.4 x 128/255 + 0.3 sin(pi 128/255).
    """
    steps = CODES * (1 - 0.4 / 255) + 0.3 * np.sin(np.pi * CODES / 255)
    steps[128:] += 0.4
    return steps


@pytest.mark.parametrize("lsb", [ILSB, -ILSB, 2 * ILSB])
def test_step_and_bow(tmp_path, lsb):
    result = figures(run(write(tmp_path / "static.dat", step_and_bow(), lsb=lsb)))
    assert result["inl_peak_lsb"] == pytest.approx(0.4992, abs=2e-4)
    assert result["dnl_peak_lsb"] == pytest.approx(0.3984, abs=2e-4)


def test_gain_error_removed(tmp_path):
    steps = 1.07 * CODES + 3.0
    result = figures(run(write(tmp_path / "static.dat", steps)))
    assert result["inl_peak_lsb"] < 1e-3
    assert result["dnl_peak_lsb"] < 1e-3


def test_end_codes_set_the_line(tmp_path):
    # Code 255 alone is 0.51 LSB high, which tilts the line by 0.002 LSB a code.
    steps = CODES.astype(float)
    steps[255] += 0.51
    result = figures(run(write(tmp_path / "static.dat", steps)))
    lsb = 255.51 / 255
    assert result["inl_peak_lsb"] == pytest.approx(254 - 254 / lsb, abs=2e-4)
    assert result["dnl_peak_lsb"] == pytest.approx(1.51 / lsb - 1, abs=2e-4)


@pytest.mark.parametrize("first, second, inl", [
    (0.4, -0.25, 0.4),
    (-0.25, 0.4, 0.25),
    (-0.4, 0.25, 0.4),
    (0.25, -0.4, 0.25),
])
def test_worst_step_in_both_orders(tmp_path, first, second, inl):
    dnl = np.zeros(255)
    dnl[63] = first
    dnl[191] = second
    dnl[223] = -(first + second)
    steps = np.concatenate([[0.0], np.cumsum(1 + dnl)])
    result = figures(run(write(tmp_path / "static.dat", steps)))
    assert result["dnl_peak_lsb"] == pytest.approx(0.4, abs=2e-4)
    assert result["inl_peak_lsb"] == pytest.approx(inl, abs=2e-4)


def test_inner_sweep_reduced_to_last_point(tmp_path):
    path = write(tmp_path / "static.dat", step_and_bow(), repeats=3)
    result = figures(run(path))
    assert result["dnl_peak_lsb"] == pytest.approx(0.3984, abs=2e-4)


def test_default_file_in_run_folder(tmp_path):
    write(tmp_path / "static.dat", step_and_bow())
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = figures(run(environment=environment))
    assert result["dnl_peak_lsb"] == pytest.approx(0.3984, abs=2e-4)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "linearity:" in result.stderr


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "static.dat"))


def test_truncated_file(tmp_path):
    path = write(tmp_path / "static.dat", CODES)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:200]))
    assert_fails(run(path))


def test_line_cut_short(tmp_path):
    path = write(tmp_path / "static.dat", CODES)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert_fails(run(path))


def test_garbled_line(tmp_path):
    path = write(tmp_path / "static.dat", CODES)
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = lines[100].replace("e-04", "e-O4", 1)
    path.write_text("".join(lines))
    assert_fails(run(path))


def test_extra_code(tmp_path):
    path = write(tmp_path / "static.dat", CODES)
    with open(path, "a") as handle:
        handle.write(f" 0 {256:.8e} 0 {0.0:.8e} 0 1\n")
    assert_fails(run(path))


def test_codes_out_of_order(tmp_path):
    path = write(tmp_path / "static.dat", CODES)
    lines = path.read_text().splitlines(keepends=True)
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("".join(lines))
    assert_fails(run(path))


def test_flat_transfer(tmp_path):
    assert_fails(run(write(tmp_path / "static.dat", np.zeros(256))))
