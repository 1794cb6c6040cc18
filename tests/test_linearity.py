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
OFFSET = -1.0e-3


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def write(path, currents, points=3, steps=None):
    """Write wrdata pairs of step, Idiff and readout, POINTS rows a step.

    Only the last row of each step is a readout; the earlier ones carry a
    wrong current, as the clock ramp before the readout does. STEPS, when
    given, are written in place of 0, 1, 2 and so on.
    """
    if steps is None:
        steps = range(len(currents))
    with open(path, "w") as handle:
        index = 0
        for step, value in zip(steps, currents):
            for point in range(points):
                readout = 1.0 if point == points - 1 else 0.0
                shown = value if readout else 0.0
                handle.write(f" {index:.8e} {step:.8e} {index:.8e} {shown:.8e}"
                             f" {index:.8e} {readout:.8e}\n")
                index += 1
    return path


def codes_file(folder, steps, lsb=ILSB):
    return write(folder / "codes.dat", OFFSET + lsb * np.asarray(steps, dtype=float))


def line_levels(code):
    thermometer = [1 if (code >> 4) > line else 0 for line in range(15)]
    return thermometer + [(code >> bit) & 1 for bit in range(4)]


def cells_file(folder, weights, off=OFFSET, lsb=ILSB):
    """Cell states from the LSB weight of each of the nineteen cells."""
    states = [off] + [off + lsb * weight for weight in weights]
    return write(folder / "cells.dat", states)


NOMINAL = [16.0] * 15 + [1.0, 2.0, 4.0, 8.0]


def swept_from(weights, off=OFFSET, lsb=ILSB):
    return [off + lsb * float(np.dot(line_levels(code), weights)) for code in CODES]


# ----------------------------------------------------------------------------
# Known transfers from the code sweep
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
    codes_file(tmp_path, step_and_bow(), lsb=lsb)
    result = figures(run("codes", tmp_path))
    assert result["inl_peak_lsb"] == pytest.approx(0.4992, abs=2e-4)
    assert result["dnl_peak_lsb"] == pytest.approx(0.3984, abs=2e-4)


def test_gain_error_removed(tmp_path):
    codes_file(tmp_path, 1.07 * CODES + 3.0)
    result = figures(run("codes", tmp_path))
    assert result["inl_peak_lsb"] < 1e-3
    assert result["dnl_peak_lsb"] < 1e-3


def test_end_codes_set_the_line(tmp_path):
    # Code 255 alone is 0.51 LSB high, which tilts the line by 0.002 LSB a code.
    steps = CODES.astype(float)
    steps[255] += 0.51
    codes_file(tmp_path, steps)
    result = figures(run("codes", tmp_path))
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
    codes_file(tmp_path, np.concatenate([[0.0], np.cumsum(1 + dnl)]))
    result = figures(run("codes", tmp_path))
    assert result["dnl_peak_lsb"] == pytest.approx(0.4, abs=2e-4)
    assert result["inl_peak_lsb"] == pytest.approx(inl, abs=2e-4)


def test_default_folder_is_the_run_folder(tmp_path):
    codes_file(tmp_path, step_and_bow())
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = figures(run("codes", environment=environment))
    assert result["dnl_peak_lsb"] == pytest.approx(0.3984, abs=2e-4)


# ----------------------------------------------------------------------------
# Transfer built from the cell states
# ----------------------------------------------------------------------------
def test_nominal_cells_are_linear(tmp_path):
    cells_file(tmp_path, NOMINAL)
    result = figures(run("cells", tmp_path))
    assert result["inl_peak_lsb"] < 1e-4
    assert result["dnl_peak_lsb"] < 1e-4


def test_heavy_first_msb_cell(tmp_path):
    # Line L0 carries 16.4 units: code 16 steps by 1.4 units of a line
    # through 255.4 units, so DNL(15 to 16) = 1.4 x 255/255.4 - 1.
    weights = list(NOMINAL)
    weights[0] = 16.4
    cells_file(tmp_path, weights)
    result = figures(run("cells", tmp_path))
    lsb = 255.4 / 255
    assert result["dnl_peak_lsb"] == pytest.approx(1.4 / lsb - 1, abs=2e-4)
    assert result["inl_peak_lsb"] == pytest.approx(16.4 / lsb - 16, abs=2e-3)


def test_cells_match_the_swept_codes(tmp_path):
    rng = np.random.default_rng(7)
    weights = np.array(NOMINAL) * (1 + 0.01 * rng.standard_normal(19))
    cells_file(tmp_path, weights)
    write(tmp_path / "codes.dat", swept_from(weights))
    built = figures(run("cells", tmp_path))
    compared = figures(run("compare", tmp_path))
    assert compared["cells_current_error_lsb"] < 1e-4
    assert compared["cells_inl_error_lsb"] < 1e-4
    assert compared["inl_cells_peak_lsb"] == pytest.approx(built["inl_peak_lsb"], abs=1e-4)
    assert compared["inl_peak_lsb"] == pytest.approx(built["inl_peak_lsb"], abs=1e-4)


def test_compare_shows_a_code_off_the_sum(tmp_path):
    cells_file(tmp_path, NOMINAL)
    swept = np.array(swept_from(NOMINAL))
    swept[100] += 0.05 * ILSB
    write(tmp_path / "codes.dat", swept)
    result = figures(run("compare", tmp_path))
    assert result["cells_current_error_lsb"] == pytest.approx(0.05, abs=1e-3)
    assert result["cells_inl_error_lsb"] == pytest.approx(0.05, abs=1e-3)


def test_compare_needs_both_files(tmp_path):
    cells_file(tmp_path, NOMINAL)
    assert_fails(run("compare", tmp_path))


# ----------------------------------------------------------------------------
# Carry codes of the transfer bench
# ----------------------------------------------------------------------------
CARRY = [16 * k for k in range(16)] + [255 - 16 * k for k in range(16)]


def carry_file(folder, currents, codes=CARRY):
    return write(folder / "codes.dat", currents, steps=codes)


def test_carry_codes_match_the_cells(tmp_path):
    rng = np.random.default_rng(11)
    weights = np.array(NOMINAL) * (1 + 0.01 * rng.standard_normal(19))
    cells_file(tmp_path, weights)
    carry_file(tmp_path, np.array(swept_from(weights))[CARRY])
    built = figures(run("cells", tmp_path))
    result = figures(run("carry", tmp_path))
    assert result["carry_codes"] == 32
    assert result["cells_current_error_lsb"] < 1e-4
    assert result["inl_cells_peak_lsb"] == pytest.approx(built["inl_peak_lsb"], abs=1e-4)


@pytest.mark.parametrize("first, second", [(16, 127), (127, 16)])
def test_carry_shows_the_worst_code_off_the_sum(tmp_path, first, second):
    cells_file(tmp_path, NOMINAL)
    swept = np.array(swept_from(NOMINAL))
    swept[first] += 0.05 * ILSB
    swept[second] -= 0.02 * ILSB
    carry_file(tmp_path, swept[CARRY])
    result = figures(run("carry", tmp_path))
    assert result["cells_current_error_lsb"] == pytest.approx(0.05, abs=1e-3)


def test_carry_error_is_in_lsb_of_the_swept_ends(tmp_path):
    # A swept transfer of twice the gain differs from the cells by one
    # whole swept LSB at code 255 less the offset, half of it at code 127.
    cells_file(tmp_path, NOMINAL)
    swept = OFFSET + 2 * ILSB * CODES
    carry_file(tmp_path, swept[CARRY])
    result = figures(run("carry", tmp_path))
    assert result["cells_current_error_lsb"] == pytest.approx(127.5, abs=1e-3)


def test_carry_needs_every_carry_code(tmp_path):
    cells_file(tmp_path, NOMINAL)
    swept = np.array(swept_from(NOMINAL))
    missing = [code for code in CARRY if code != 128]
    carry_file(tmp_path, swept[missing], missing)
    assert_fails(run("carry", tmp_path))


def test_carry_needs_the_bench_order(tmp_path):
    cells_file(tmp_path, NOMINAL)
    swept = np.array(swept_from(NOMINAL))
    ascending = sorted(CARRY)
    carry_file(tmp_path, swept[ascending], ascending)
    assert_fails(run("carry", tmp_path))


def test_carry_refuses_the_whole_sweep(tmp_path):
    cells_file(tmp_path, NOMINAL)
    write(tmp_path / "codes.dat", swept_from(NOMINAL))
    assert_fails(run("carry", tmp_path))


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "linearity:" in result.stderr


def test_unknown_mode(tmp_path):
    codes_file(tmp_path, CODES)
    assert_fails(run("steps", tmp_path))


def test_missing_file(tmp_path):
    assert_fails(run("codes", tmp_path))
    assert_fails(run("cells", tmp_path))


def test_truncated_file(tmp_path):
    path = codes_file(tmp_path, CODES)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:600]))
    assert_fails(run("codes", tmp_path))


def test_line_cut_short(tmp_path):
    path = codes_file(tmp_path, CODES)
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])
    assert_fails(run("codes", tmp_path))


def test_garbled_line(tmp_path):
    path = codes_file(tmp_path, CODES)
    lines = path.read_text().splitlines(keepends=True)
    lines[302] = lines[302].replace("e-04", "e-O4", 1)
    path.write_text("".join(lines))
    assert_fails(run("codes", tmp_path))


def test_extra_step(tmp_path):
    path = codes_file(tmp_path, CODES)
    with open(path, "a") as handle:
        handle.write(f" 0 {256:.8e} 0 {0.0:.8e} 0 {1.0:.8e}\n")
    assert_fails(run("codes", tmp_path))


def test_step_read_twice(tmp_path):
    path = codes_file(tmp_path, CODES)
    lines = path.read_text().splitlines(keepends=True)
    lines[4] = lines[4].replace(f"{0.0:.8e}\n", f"{1.0:.8e}\n")
    path.write_text("".join(lines))
    assert_fails(run("codes", tmp_path))


def test_steps_out_of_order(tmp_path):
    path = codes_file(tmp_path, CODES)
    lines = path.read_text().splitlines(keepends=True)
    lines[29], lines[32] = lines[32], lines[29]
    path.write_text("".join(lines))
    assert_fails(run("codes", tmp_path))


def test_cell_states_too_few(tmp_path):
    write(tmp_path / "cells.dat", [OFFSET + ILSB * weight for weight in [0.0] + NOMINAL[:-1]])
    assert_fails(run("cells", tmp_path))


def test_flat_transfer(tmp_path):
    assert_fails(run("codes", codes_file(tmp_path, np.zeros(256)).parent))
