# ============================================================================
# test_spectrum.py         known tones through measure/spectrum.py
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "spectrum.py"
POINTS = 4096
STEP = 2.5e-9 / 32
LEAD = 600


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def tone(spurs=(), offset=0.3, amplitude=0.05, tone_bin=13):
    """Tone over the last POINTS samples, spurs given as (bin, dBc).

    The lead-in before them holds a large start-up step that would spoil
    every figure if it were read.
    """
    n = np.arange(LEAD + POINTS) - LEAD
    signal = offset + amplitude * np.sin(2 * np.pi * tone_bin * n / POINTS + 0.3)
    for index, (bin_number, level) in enumerate(spurs):
        spur = amplitude * 10 ** (level / 20)
        signal += spur * np.cos(2 * np.pi * bin_number * n / POINTS + index)
    signal[:LEAD] += 0.2 * np.exp(-np.arange(LEAD) / 50.0)
    return n * STEP + 1e-6, signal


def write(path, time, signal):
    with open(path, "w") as handle:
        for t, value in zip(time, signal):
            handle.write(f" {t:.8e} {value:.8e}\n")
    return path


def expected_sinad(levels):
    return -10 * np.log10(sum(10 ** (level / 10) for level in levels))


# ----------------------------------------------------------------------------
# Known tones
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("spur_bin", [5, 26, 64])
def test_one_spur(tmp_path, spur_bin):
    path = write(tmp_path / "tone.dat", *tone([(spur_bin, -50.0)]))
    result = figures(run(path))
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=0.1)
    assert result["sinad_db"] == pytest.approx(50.0, abs=0.1)
    assert result["enob_bits"] == pytest.approx((50.0 - 1.76) / 6.02, abs=0.02)


@pytest.mark.parametrize("spurs", [
    [(5, -50.0), (40, -56.0)],
    [(5, -56.0), (40, -50.0)],
    [(40, -56.0), (5, -50.0)],
    [(40, -50.0), (5, -56.0)],
])
def test_worst_of_two_spurs(tmp_path, spurs):
    path = write(tmp_path / "tone.dat", *tone(spurs))
    result = figures(run(path))
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=0.1)
    assert result["sinad_db"] == pytest.approx(expected_sinad([-50, -56]), abs=0.1)


def test_second_zone_ignored(tmp_path):
    path = write(tmp_path / "tone.dat", *tone([(100, -20.0), (30, -60.0)]))
    result = figures(run(path))
    assert result["sfdr_dbc"] == pytest.approx(60.0, abs=0.1)


def test_scale_and_sign_free(tmp_path):
    time, signal = tone([(26, -52.0)])
    path = write(tmp_path / "tone.dat", time, -2.0e-3 * signal)
    result = figures(run(path))
    assert result["sfdr_dbc"] == pytest.approx(52.0, abs=0.1)


def test_extra_pairs_ignored(tmp_path):
    time, signal = tone([(7, -50.0)])
    path = tmp_path / "tone.dat"
    with open(path, "w") as handle:
        for t, value in zip(time, signal):
            handle.write(f" {t:.8e} {value:.8e} {t:.8e} {1.0:.8e}\n")
    result = figures(run(path))
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=0.1)


def test_default_file_in_run_folder(tmp_path):
    write(tmp_path / "tone.dat", *tone([(5, -50.0)]))
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = figures(run(environment=environment))
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("spurs", [[(5, -50.0), (13, -57.0)], [(13, -50.0), (5, -57.0)]])
def test_tone_in_another_bin(tmp_path, spurs):
    path = write(tmp_path / "tone.dat", *tone(spurs, tone_bin=61))
    result = figures(run("--bin", 61, path))
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=0.1)
    assert result["sinad_db"] == pytest.approx(expected_sinad([-50, -57]), abs=0.1)


def test_default_bin_is_13(tmp_path):
    path = write(tmp_path / "tone.dat", *tone([(13, -20.0)], tone_bin=61))
    result = figures(run(path))
    assert result["sfdr_dbc"] == pytest.approx(-20.0, abs=0.1)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("tone_bin", ["64", "0", "x", "-3"])
def test_bad_bin(tmp_path, tone_bin):
    path = write(tmp_path / "tone.dat", *tone([(5, -50.0)]))
    assert_fails(run("--bin", tone_bin, path))


def test_bin_without_number(tmp_path):
    assert_fails(run("--bin"))


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "spectrum:" in result.stderr


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "tone.dat"))


def test_short_record(tmp_path):
    time, signal = tone([(5, -50.0)])
    assert_fails(run(write(tmp_path / "tone.dat", time[:POINTS - 1], signal[:POINTS - 1])))


def test_truncated_file(tmp_path):
    path = write(tmp_path / "tone.dat", *tone([(5, -50.0)]))
    text = path.read_text()
    path.write_text(text[:len(text) - 25])
    assert_fails(run(path))


def test_garbled_line(tmp_path):
    path = write(tmp_path / "tone.dat", *tone([(5, -50.0)]))
    lines = path.read_text().splitlines(keepends=True)
    lines[LEAD + 2000] = " 1.0e-06 nan\n"
    path.write_text("".join(lines))
    assert_fails(run(path))


def test_text_in_record(tmp_path):
    path = write(tmp_path / "tone.dat", *tone([(5, -50.0)]))
    lines = path.read_text().splitlines(keepends=True)
    lines[LEAD + 10] = "Index time v(outp)\n"
    path.write_text("".join(lines))
    assert_fails(run(path))


def test_uneven_time_steps(tmp_path):
    time, signal = tone([(5, -50.0)])
    time[LEAD + 1000:] += 0.3 * STEP
    assert_fails(run(write(tmp_path / "tone.dat", time, signal)))
