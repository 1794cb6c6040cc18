# ============================================================================
# test_model.py            known answers through benches/model.py
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

UNITS = np.array(model.UNITS, dtype=float)
UNIT_A = 2e-3 / 255
STEP_S = 2e-12
SUPPLY = 1.8
R = 50.0
C = 2.2e-12


def write_states(path, currents):
    """A linearity-style file: step, current and readout pairs, one row a step."""
    with open(path, "w") as handle:
        for step, current in enumerate(currents):
            handle.write(f" {step} {step} {step} {current:.10e} {step} 1\n")
    return path


def states_of(cells, off=0.0):
    return np.concatenate(([off], off + np.asarray(cells)))


# ----------------------------------------------------------------------------
# Cell currents into each pin
# ----------------------------------------------------------------------------
def test_swapped_cell_changes_sign(tmp_path):
    cells = UNITS * UNIT_A
    leak = 1e-9
    pin_p = [leak] + [leak + current for current in cells]
    pin_n = [np.sum(cells)] + [np.sum(cells) - current for current in cells]
    pin_p[8] = leak - cells[7]
    pin_n[8] = np.sum(cells) + cells[7]
    write_states(tmp_path / "cells_p.dat", pin_p)
    write_states(tmp_path / "cells_n.dat", pin_n)
    currents = model.cell_currents(str(tmp_path), SUPPLY)
    expected = cells.copy()
    expected[7] = -cells[7]
    assert currents["on_p_a"] == pytest.approx(expected, rel=1e-6)
    assert currents["on_n_a"] == pytest.approx(expected, rel=1e-6)
    assert currents["base_p_a"] == pytest.approx(leak)
    assert currents["v0_p_v"][0] == pytest.approx(SUPPLY - R * (leak + cells[0]))


def test_missing_output_file(tmp_path):
    write_states(tmp_path / "cells_p.dat", np.arange(20) * 1e-5)
    with pytest.raises(SystemExit):
        model.cell_currents(str(tmp_path), SUPPLY)


# ----------------------------------------------------------------------------
# Time constant and glitch charge
# ----------------------------------------------------------------------------
def load_response(time, source, capacitance=C):
    """Drop across R || C driven by SOURCE, exact for a piecewise-constant source."""
    drop = np.empty_like(source)
    drop[0] = source[0] * R
    for index in range(1, len(time)):
        decay = np.exp(-(time[index] - time[index - 1]) / (R * capacitance))
        drop[index] = source[index] * R + (drop[index - 1] - source[index] * R) * decay
    return drop


def clock(time, edges):
    level = np.zeros_like(time)
    for edge in edges:
        level += SUPPLY * (np.clip((time - edge + 25e-12) / 50e-12, 0, 1)
                           - np.clip((time - edge - 1.225e-9) / 50e-12, 0, 1))
    return level


@pytest.mark.parametrize("tau", [0.11e-9, 0.22e-9])
def test_settling_constant(tau):
    time = np.arange(19e-9, 30e-9, STEP_S)
    voltage = 1.8 - 0.1 * (1 - np.exp(-np.clip(time - 20.4e-9, 0, None) / tau))
    assert model.settling_constant(time, voltage, 20.0e-9, 29.9e-9) == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("charge", [2e-15, -3e-15])
def test_glitch_and_delays(tmp_path, charge):
    time = np.arange(0, 7.5e-9, STEP_S / 4)
    edges = [0.525e-9, 3.025e-9, 5.525e-9]
    delay_on, delay_off = 0.35e-9, 0.30e-9
    units = sum(model.UNITS[cell] for cell in model.CROSSING_CELLS)
    base = 1.0e-3
    columns = {"clk": clock(time, edges)}
    on = np.zeros_like(time)
    for cell in model.CROSSING_CELLS:
        shift = 1e-12 * cell
        state = ((time > edges[1] + delay_on + shift) & (time < edges[2] + delay_off + shift))
        on += model.UNITS[cell] * UNIT_A * state
        columns[f"swp{cell}"] = np.where(state, SUPPLY, 0.0)
        columns[f"swn{cell}"] = np.where(state, 0.0, SUPPLY)

    # The glitch lands as a 20 ps pulse after each turn-on, and with the
    # opposite sign into the other pin.
    pulse = ((time > edges[1] + 0.4e-9) & (time < edges[1] + 0.42e-9)) * charge / 20e-12
    source_p = base + on + pulse
    source_n = base + units * UNIT_A - on - pulse
    for pin, source in (("p", source_p), ("n", source_n)):
        drop = load_response(time, source)
        columns[f"iout{pin}"] = drop / R
        columns[f"out{pin}"] = SUPPLY - drop
    table = np.column_stack([value for name in model.CROSSING_NAMES
                             for value in (time, columns[name])])
    np.savetxt(tmp_path / "crossing_waves.dat", table, fmt="%.12e")

    delays, glitches = model.switching(str(tmp_path), {"outp": C, "outn": C})
    assert delays[("on", 0)] == pytest.approx(delay_on, abs=3e-12)
    assert delays[("off", 18)] == pytest.approx(delay_off + 18e-12, abs=3e-12)
    # Each step lands on the time grid, up to one point from its crossing.
    slack = UNIT_A * STEP_S / 4
    assert glitches[("on", "p")] == pytest.approx(charge / units, abs=slack)
    assert glitches[("on", "n")] == pytest.approx(-charge / units, abs=slack)
    assert glitches[("off", "p")] == pytest.approx(0.0, abs=slack)


def test_garbled_waves(tmp_path):
    (tmp_path / "crossing_waves.dat").write_text("0 1 0 2\n1 nan 1 3\n")
    with pytest.raises(SystemExit):
        model.switching(str(tmp_path), {"outp": C, "outn": C})


# ----------------------------------------------------------------------------
# AVSS drop
# ----------------------------------------------------------------------------
def drop_log(tmp_path, cells, value=lambda cell: 0.01 * (cell + 1)):
    lines = ["avss_drop_mv = 0.0286"]
    lines += [f"avss_cell_drop_mv {cell} = {value(cell):.5f}" for cell in cells]
    path = tmp_path / "current_array.log"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_cell_drops(tmp_path):
    drops = model.cell_drops(drop_log(tmp_path, reversed(range(model.CELLS))))
    assert drops[0] == pytest.approx(1e-5)
    assert drops[18] == pytest.approx(1.9e-4)


def test_missing_cell_drop(tmp_path):
    with pytest.raises(SystemExit):
        model.cell_drops(drop_log(tmp_path, range(model.CELLS - 1)))


def test_repeated_cell_drop(tmp_path):
    with pytest.raises(SystemExit):
        model.cell_drops(drop_log(tmp_path, list(range(model.CELLS)) + [4]))


def test_garbled_drop(tmp_path):
    path = tmp_path / "current_array.log"
    path.write_text("".join(f"avss_cell_drop_mv {cell} = x\n" for cell in range(model.CELLS)))
    with pytest.raises(SystemExit):
        model.cell_drops(str(path))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_parameters_round_trip(tmp_path):
    scalars = {name: float(index) + 0.5 for index, name in enumerate(model.SCALARS)}
    cells = {name: [cell * 1e-5 + index for cell in range(model.CELLS)]
             for index, name in enumerate(model.CELL_COLUMNS)}
    path = tmp_path / "params.txt"
    model.write_parameters(path, scalars, cells, ["test"])
    read_scalars, read_cells = model.read_parameters(str(path))
    assert read_scalars == pytest.approx(scalars)
    for name in model.CELL_COLUMNS:
        assert read_cells[name] == pytest.approx(cells[name])

    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("cell    7")) + "\n")
    with pytest.raises(SystemExit):
        model.read_parameters(str(path))


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
def sample_runs(folder, sigma, count, seed=5):
    generator = np.random.default_rng(seed)
    for sample in range(1, count + 1):
        run = folder / f"tt_1v80_27_sample_{sample}"
        run.mkdir(parents=True)
        cells = [np.sum(1 + sigma * generator.standard_normal(units)) * UNIT_A
                 for units in model.UNITS]
        write_states(run / "cells.dat", states_of(cells, off=-2e-3))


@pytest.mark.parametrize("sigma", [0.005, 0.01])
def test_unit_sigma(tmp_path, sigma):
    sample_runs(tmp_path, sigma, 60)
    estimate, count = model.unit_sigma(str(tmp_path))
    assert count == 60
    assert estimate == pytest.approx(sigma, rel=0.15)


def test_no_sample_runs(tmp_path):
    (tmp_path / "tt_1v80_27").mkdir()
    with pytest.raises(SystemExit):
        model.unit_sigma(str(tmp_path))


def test_mismatch_scales_with_sigma():
    cells = UNITS * UNIT_A
    ideal = model.mismatch_draws(cells, 0.0, draws=3)
    assert max(max(row) for row in ideal) < 1e-9
    small = np.mean([row[0] for row in model.mismatch_draws(cells, 0.005, draws=200)])
    large = np.mean([row[0] for row in model.mismatch_draws(cells, 0.01, draws=200)])
    assert large / small == pytest.approx(2.0, rel=0.15)
