# ============================================================================
# test_plots.py            inputs of the datasheet plot script
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

ILSB = 2.0e-3 / 255
WEIGHTS = [16] * 15 + [1, 2, 4, 8]


def cells_file(folder, weights):
    """cells.dat of a static run: every cell off, then each cell alone."""
    folder.mkdir(parents=True)
    states = [-1e-3] + [-1e-3 + ILSB * weight for weight in weights]
    with open(folder / "cells.dat", "w") as handle:
        for step, value in enumerate(states):
            handle.write(f" {step}.0 {step}.0 {step}.0 {value:.10e} {step}.0 1.0\n")


def bent(msb_error):
    """Cell weights with MSB cell 7 off by MSB_ERROR LSB, so the INL peak is known."""
    weights = list(WEIGHTS)
    weights[7] += msb_error
    return weights


# ----------------------------------------------------------------------------
# Worst sample
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("errors, worst", [
    ((0.1, 0.4), "tt_1v80_27_sample_2"),
    ((0.4, 0.1), "tt_1v80_27_sample_1"),
    ((-0.4, 0.1), "tt_1v80_27_sample_1"),
])
def test_worst_sample(tmp_path, errors, worst):
    for index, error in enumerate(errors, 1):
        cells_file(tmp_path / f"tt_1v80_27_sample_{index}", bent(error))
    (tmp_path / "tt_1v80_27_sample_3").mkdir()
    name, current = plots.worst_sample(tmp_path)
    assert name == worst

    # the bent cell turns on at code 128, so codes 127 and 128 hold the peak
    error = errors[int(worst[-1]) - 1]
    inl, _ = plots.linearity.linearity(current)
    assert np.max(np.abs(inl)) == pytest.approx(abs(error) * 127 / (255 + error), abs=1e-5)
    assert inl[128] == pytest.approx(-inl[127], abs=1e-6)
    assert np.sign(inl[128]) == np.sign(error)


def test_no_finished_sample(tmp_path):
    (tmp_path / "tt_1v80_27_sample_1").mkdir()
    with pytest.raises(SystemExit):
        plots.worst_sample(tmp_path)


def test_garbled_cells(tmp_path):
    cells_file(tmp_path / "tt_1v80_27_sample_1", WEIGHTS)
    with open(tmp_path / "tt_1v80_27_sample_1" / "cells.dat", "a") as handle:
        handle.write(" 20.0 20.0 20.0 nan 20.0 1.0\n")
    with pytest.raises(SystemExit):
        plots.worst_sample(tmp_path)


# ----------------------------------------------------------------------------
# Trim log, step log and model tables
# ----------------------------------------------------------------------------
TRIM_LOG = """trim reading at code 15: 1.80047 mA
trim reading at code 23: 1.98996 mA
trim reading at code 24: 2.01358 mA
trim_code = 23
fs_untrimmed_ma = 1.80047
fs_ma = 1.98996
"""


def test_trim_log(tmp_path):
    (tmp_path / "trim.log").write_text(TRIM_LOG)
    readings, code, untrimmed, trimmed = plots.trim_search(tmp_path / "trim.log")
    assert readings == [(15, 1.80047), (23, 1.98996), (24, 2.01358)]
    assert (code, untrimmed, trimmed) == (23, 1.80047, 1.98996)


@pytest.mark.parametrize("text", [
    TRIM_LOG.replace("code 23: 1.98996", "code 23: 1.98x96"),
    TRIM_LOG.replace("trim_code = 23\n", ""),
    "trim_code = 23\nfs_untrimmed_ma = 1.8\nfs_ma = 1.99\n",
])
def test_trim_log_garbled(tmp_path, text):
    (tmp_path / "trim.log").write_text(text)
    with pytest.raises(SystemExit):
        plots.trim_search(tmp_path / "trim.log")


def test_trim_log_missing(tmp_path):
    with pytest.raises(SystemExit):
        plots.trim_search(tmp_path / "trim.log")


def test_step_missing_log(tmp_path):
    with open(tmp_path / "step_delay_min.dat", "w") as handle:
        for index in range(200):
            handle.write(f" {index}e-11 0.1 {index}e-11 0.0 {index}e-11 1.8\n")
    with pytest.raises(SystemExit):
        plots.step_record(tmp_path, "step_delay_min")


@pytest.mark.parametrize("text", [
    "bin,sfdr,enob_bits\n13,55.0,7.9\n61,51.0,7.8\n",
    "bin,sfdr_dbc,enob_bits\n13,55.0,7.9\n61,fifty,7.8\n",
    "bin,sfdr_dbc,enob_bits\n13,55.0,7.9\n",
])
def test_model_table_garbled(tmp_path, text):
    (tmp_path / "sfdr_bins.csv").write_text(text)
    with pytest.raises(SystemExit):
        plots.model_table(tmp_path / "sfdr_bins.csv", ["bin", "sfdr_dbc", "enob_bits"])


def test_model_table(tmp_path):
    (tmp_path / "mismatch.csv").write_text("draw,inl_peak_lsb,dnl_peak_lsb\n1,0.2,0.1\n2,0.3,0.05\n")
    table = plots.model_table(tmp_path / "mismatch.csv", ["draw", "inl_peak_lsb", "dnl_peak_lsb"])
    assert table.tolist() == [[1, 0.2, 0.1], [2, 0.3, 0.05]]
