#!/usr/bin/env python3
# ============================================================================
# model.py              block runs and tones of the real-number model
# ============================================================================
"""Parameters of rtl/csdac_model.sv from block runs, then its tones.

Usage:
  python3 benches/model.py                          bench run in $SIGNOFF_DIR
  python3 benches/model.py bins PARAMS FOLDER       SFDR at every odd bin
  python3 benches/model.py mismatch PARAMS RUNS FOLDER
                                                    INL and DNL of mismatch draws

The bench run simulates, at the corner that signoff sets, the DC cell runs
(benches/model_cells.sp), the crossing bench and the step bench at the
least logic delay, writes model_params.txt and prints the model's SFDR and
ENOB at bins 13 and 61. RUNS is a folder of static bench runs whose
tt_1v80_27_sample_N/cells.dat give the unit current's sigma.
"""

import concurrent.futures
import csv
import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "measure"))

import linearity  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402
import trimmed  # noqa: E402

CELLS = 19
UNITS = [16] * 15 + [1, 2, 4, 8]
LOAD_OHM = 50.0
LOAD_F = 2e-12
TRIM_NOMINAL = 60
CROSSING_CELLS = [0, 15, 16, 17, 18]
GLITCH_WINDOW_S = 1.9e-9
LAYOUT_LOG = os.path.join("build", "layout", "current_array.log")
MODEL_SOURCES = [os.path.join("benches", "model_tb.sv"),
                 os.path.join("rtl", "csdac_model.sv"),
                 os.path.join("rtl", "csdac_logic.sv")]
MISMATCH_DRAWS = 1000
MISMATCH_SEED = 1


def fail(message):
    sys.stderr.write(f"model: {message}\n")
    sys.exit(1)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def read_waves(path, names):
    """Columns of an ngspice wrdata file of NAMES, with the time first."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if table.shape[1] != 2 * len(names) or table.shape[0] < 100:
        fail(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, "
             f"expected pairs of {', '.join(names)}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        fail(f"{path}: values not finite or time not rising")
    waves = {"time": table[:, 0]}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def crossings(time, signal, level, rising, start, stop=np.inf):
    """Times where SIGNAL crosses LEVEL in one direction between START and STOP."""
    above = signal > level
    change = (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])
    found = []
    for index in np.nonzero(change)[0]:
        t0, t1 = time[index], time[index + 1]
        y0, y1 = signal[index], signal[index + 1]
        t = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        if start <= t <= stop:
            found.append(t)
    return found


def first_crossing(time, signal, level, rising, start, stop, what):
    found = crossings(time, signal, level, rising, start, stop)
    if not found:
        fail(f"no {what} between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    return found[0]


def value_at(time, signal, t):
    if not time[0] <= t <= time[-1]:
        fail(f"time {t * 1e9:.3f} ns outside the waveform")
    return float(np.interp(t, time, signal))


def integral(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.interp(t, time, signal)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


# ----------------------------------------------------------------------------
# Output time constant
# ----------------------------------------------------------------------------
def settling_constant(time, voltage, edge, end):
    """Time constant of the exponential tail of one pin's step after EDGE.

    The tail is fitted where the error lies between 20 % and 1 % of the step,
    which leaves out the switching itself and the solver's noise floor.
    """
    before = value_at(time, voltage, edge - 0.1e-9)
    after = value_at(time, voltage, end)
    step = after - before
    if abs(step) < 1e-3:
        fail(f"step of {step * 1e3:.3f} mV after {edge * 1e9:.2f} ns is too small to fit")
    inside = (time > edge) & (time < end)
    error = np.abs((voltage[inside] - after) / step)
    t = time[inside]
    tail = (error < 0.2) & (error > 0.01)
    first = np.argmax(error < 0.2)
    tail[:first] = False
    if np.count_nonzero(tail) < 5:
        fail(f"fewer than 5 points in the settling tail after {edge * 1e9:.2f} ns")
    slope, _ = np.polyfit(t[tail], np.log(error[tail]), 1)
    if slope >= 0:
        fail(f"settling after {edge * 1e9:.2f} ns does not decay")
    return -1.0 / slope


def output_capacitance(folder):
    """Each pin's capacitance from the step bench's time constants."""
    waves = read_waves(os.path.join(folder, "step_waves.dat"), ["outp", "outn", "clk"])
    time = waves["time"]
    supply = waves["clk"].max()
    edges = crossings(time, waves["clk"], supply / 2, True, 19.5e-9)
    up = [t for t in edges if t < 29.5e-9]
    down = [t for t in edges if t >= 29.5e-9]
    if not up or not down:
        fail("step_waves.dat: the clock edges that load codes 255 and 0 were not found")
    constants = {}
    for pin in ("outp", "outn"):
        taus = [settling_constant(time, waves[pin], up[0], 29.9e-9),
                settling_constant(time, waves[pin], down[0], 34.9e-9)]
        constants[pin] = float(np.mean(taus))
    return constants


# ----------------------------------------------------------------------------
# Crossing delay and glitch charge
# ----------------------------------------------------------------------------
CROSSING_NAMES = ["ioutp", "ioutn", "outp", "outn", "clk"] + \
    [f"swp{cell}" for cell in CROSSING_CELLS] + [f"swn{cell}" for cell in CROSSING_CELLS]


def switching(folder, capacitance):
    """Crossing delays of cells 0 and 15..18 and glitch charge per unit.

    The crossing bench turns these cells (31 units) on at its second clock
    edge and off at its third. The array's own current at each pin is the
    load resistor's current plus the charging current of the pin's whole
    capacitance, and the glitch charge is its integral less that of ideal
    steps of each cell at its own crossing.
    """
    waves = read_waves(os.path.join(folder, "crossing_waves.dat"), CROSSING_NAMES)
    time = waves["time"]
    supply = waves["clk"].max()
    edges = crossings(time, waves["clk"], supply / 2, True, 0.0)
    if len(edges) < 3:
        fail("crossing_waves.dat: fewer than three clock edges")
    units = sum(UNITS[cell] for cell in CROSSING_CELLS)

    delays = {}
    glitches = {}
    for transition, edge, rising in (("on", edges[1], True), ("off", edges[2], False)):
        stop = edge + GLITCH_WINDOW_S
        cross = {}
        for cell in CROSSING_CELLS:
            difference = waves[f"swp{cell}"] - waves[f"swn{cell}"]
            cross[cell] = first_crossing(time, difference, 0.0, rising, edge, stop,
                                         f"switch crossing of cell {cell}")
            delays[(transition, cell)] = cross[cell] - edge
        start = edge - 0.1e-9
        for pin, current in (("p", "ioutp"), ("n", "ioutn")):
            voltage = waves[f"out{pin}"]
            charge_total = (integral(time, waves[current], start, stop)
                            - capacitance[f"out{pin}"] * (value_at(time, voltage, stop)
                                                          - value_at(time, voltage, start)))
            before = value_at(time, waves[current], start)
            after = value_at(time, waves[current], stop)
            ideal = before * (stop - start)
            for cell in CROSSING_CELLS:
                ideal += (after - before) * UNITS[cell] / units * (stop - cross[cell])
            glitches[(transition, pin)] = (charge_total - ideal) / units
    return delays, glitches


# ----------------------------------------------------------------------------
# AVSS drop
# ----------------------------------------------------------------------------
def cell_drops(path=LAYOUT_LOG):
    """Mean AVSS drop under each cell's units, in V.

    The layout script solves the drawn AVSS mesh at the kit's typical sheet
    and via resistances and prints one line a cell.
    """
    text = read_text(path)
    drops = {}
    for match in re.finditer(r"^avss_cell_drop_mv (\d+) = ([0-9.eE+-]+)\s*$", text, re.M):
        cell = int(match.group(1))
        if cell in drops or cell >= CELLS:
            fail(f"{path}: unexpected drop line for cell {cell}")
        drops[cell] = float(match.group(2)) * 1e-3
    if sorted(drops) != list(range(CELLS)):
        fail(f"{path}: AVSS drops for {len(drops)} of {CELLS} cells")
    return [drops[cell] for cell in range(CELLS)]


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
SCALARS = ["trim_code", "avdd_v", "load_ohm", "cap_p_f", "cap_n_f", "base_p_a", "base_n_a",
           "gm_over_i", "glitch_on_p_c", "glitch_on_n_c", "glitch_off_p_c", "glitch_off_n_c"]
CELL_COLUMNS = ["units", "on_p_a", "on_n_a", "g_p_s", "g_n_s", "v0_p_v", "v0_n_v",
                "avss_drop_v", "delay_on_ps", "delay_off_ps"]


def cell_currents(folder, supply):
    """Each cell's current into each pin from the twenty cell states."""
    pin_p = linearity.read_steps(os.path.join(folder, "cells_p.dat"), linearity.STATES)
    pin_n = linearity.read_steps(os.path.join(folder, "cells_n.dat"), linearity.STATES)
    on_p = pin_p[1:] - pin_p[0]
    on_n = pin_n[0] - pin_n[1:]
    return {
        "base_p_a": float(pin_p[0]),
        "base_n_a": float(pin_n[0] - np.sum(on_n)),
        "on_p_a": on_p,
        "on_n_a": on_n,
        "v0_p_v": supply - LOAD_OHM * pin_p[1:],
        "v0_n_v": np.full(CELLS, supply - LOAD_OHM * pin_n[0]),
    }


def write_parameters(path, scalars, cells, heading):
    lines = [f"# {line}" for line in heading]
    lines += [f"{name:<16} {scalars[name]:.10g}" for name in SCALARS]
    lines.append("#    cell " + " ".join(f"{name:>16}" for name in CELL_COLUMNS))
    for cell in range(CELLS):
        values = " ".join(f"{cells[name][cell]:16.9e}" for name in CELL_COLUMNS)
        lines.append(f"cell {cell:>4} {values}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """Scalars and per-cell columns of a parameter file, every one checked."""
    scalars, cells = {}, {}
    text = read_text(path)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "cell" and len(fields) == 2 + len(CELL_COLUMNS):
                cells[int(fields[1])] = [float(field) for field in fields[2:]]
            elif fields[0] in SCALARS and len(fields) == 2:
                scalars[fields[0]] = float(fields[1])
            else:
                raise ValueError(line)
        except ValueError:
            fail(f"{path}:{number}: cannot read '{line.strip()}'")
    if set(scalars) != set(SCALARS) or sorted(cells) != list(range(CELLS)):
        fail(f"{path}: scalars or cell lines missing")
    return scalars, {name: [cells[cell][index] for cell in range(CELLS)]
                     for index, name in enumerate(CELL_COLUMNS)}


# ----------------------------------------------------------------------------
# Tones through the model
# ----------------------------------------------------------------------------
def compile_model(folder):
    binary = os.path.join(folder, "model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "model_tb", *MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"iverilog exit {result.returncode}: {result.stderr.strip()}")
    return binary


def model_tone(binary, parameters, trim_code, tone_bin, folder):
    """SFDR, SINAD and ENOB of the model at TONE_BIN."""
    codes = os.path.join(folder, f"codes{tone_bin}.txt")
    with open(codes, "w") as handle:
        handle.write("\n".join(str(code) for code in stimulus.tone_codes(tone_bin)) + "\n")
    record = os.path.join(folder, f"model{tone_bin}.dat")
    if os.path.exists(record):
        os.remove(record)
    result = subprocess.run(["vvp", "-n", binary, f"+csdac_params={parameters}",
                             f"+codes={codes}", f"+record={record}", f"+trim={trim_code}"],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"model{tone_bin}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", log, re.M | re.I):
        fail(f"vvp at bin {tone_bin}: exit {result.returncode}: {log.strip()[-300:]}")
    return spectrum.figures(spectrum.read_record(record), tone_bin)


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------
CROSSING_TAIL = """.control
wrdata crossing_waves.dat i(vloadp) i(vloadn) v(IOUTP) v(IOUTN) v(CLK)
+ v(xdut.xarray.swp0) v(xdut.xarray.swp15) v(xdut.xarray.swp16) v(xdut.xarray.swp17) v(xdut.xarray.swp18)
+ v(xdut.xarray.swn0) v(xdut.xarray.swn15) v(xdut.xarray.swn16) v(xdut.xarray.swn17) v(xdut.xarray.swn18)
.endc"""

STEP_TAIL = """.control
wrdata step_waves.dat v(IOUTP) v(IOUTN) v(CLK)
.endc"""


def timed(function, *arguments):
    start = time_now()
    result = function(*arguments)
    return result, time_now() - start


def time_now():
    return os.times().elapsed


def crossing_lane(code_ready):
    try:
        code = trimmed.trim()
    except BaseException as error:
        code_ready.set_exception(error)
        raise
    code_ready.set_result(code)
    figures = trimmed.simulate("crossing", "crossing", {"trim_code": code}, CROSSING_TAIL)
    return code, figures


def cells_lane(code_ready):
    figures = trimmed.simulate("model_cells", "model_cells")
    steps = trimmed.simulate("step", "step", {"trim_code": code_ready.result(),
                                              "logic_delay": "{logic_delay_min}"}, STEP_TAIL)
    return figures, steps


def bench():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    drops = cell_drops()

    # Two lanes of at most one ngspice run each: the trim search and the
    # crossing bench, and the DC cell runs and then the step bench, which
    # takes the trim code of the first lane.
    code_ready = concurrent.futures.Future()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(timed, crossing_lane, code_ready)
        second = pool.submit(timed, cells_lane, code_ready)
        (code, crossing_figures), crossing_seconds = first.result()
        (cell_figures, _), cells_seconds = second.result()

    cell_code = trimmed.need(cell_figures, "trim_code", "model_cells")
    if int(round(cell_code)) != code:
        fail(f"the DC cell runs trimmed to code {cell_code:g}, the trim search to {code}")
    currents = cell_currents(folder, supply)
    array_current = trimmed.need(cell_figures, "array_current_a", "model_cells")
    conductance = trimmed.need(cell_figures, "array_conductance_s", "model_cells")
    gm_over_i = trimmed.need(cell_figures, "unit_gm_over_id", "model_cells")
    trimmed.need(crossing_figures, "clock_to_crossing_ns", "crossing")

    constants = output_capacitance(folder)
    capacitance = {pin: tau / LOAD_OHM for pin, tau in constants.items()}
    delays, glitches = switching(folder, capacitance)

    scalars = {
        "trim_code": code, "avdd_v": supply, "load_ohm": LOAD_OHM,
        "cap_p_f": capacitance["outp"], "cap_n_f": capacitance["outn"],
        "base_p_a": currents["base_p_a"], "base_n_a": currents["base_n_a"],
        "gm_over_i": gm_over_i,
        "glitch_on_p_c": glitches[("on", "p")], "glitch_on_n_c": glitches[("on", "n")],
        "glitch_off_p_c": glitches[("off", "p")], "glitch_off_n_c": glitches[("off", "n")],
    }
    per_volt = conductance / array_current
    cells = {
        "units": UNITS,
        "on_p_a": currents["on_p_a"], "on_n_a": currents["on_n_a"],
        "g_p_s": per_volt * currents["on_p_a"], "g_n_s": per_volt * currents["on_n_a"],
        "v0_p_v": currents["v0_p_v"], "v0_n_v": currents["v0_n_v"],
        "avss_drop_v": drops,
        "delay_on_ps": [delays[("on", cell if cell >= 15 else 0)] * 1e12 for cell in range(CELLS)],
        "delay_off_ps": [delays[("off", cell if cell >= 15 else 0)] * 1e12 for cell in range(CELLS)],
    }
    parameters = os.path.join(folder, "model_params.txt")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    write_parameters(parameters, scalars, cells,
                     [f"csdac_model parameters at {corner}, written by benches/model.py",
                      f"from model_cells, crossing and step runs in {folder}"])

    start = time_now()
    binary = compile_model(folder)
    results = {tone_bin: model_tone(binary, parameters, code, tone_bin, folder) for tone_bin in (13, 61)}
    model_seconds = time_now() - start

    for tone_bin, (sfdr, sinad, enob) in results.items():
        print(f"sfdr{tone_bin}_dbc = {sfdr:.2f}")
        print(f"sinad{tone_bin}_db = {sinad:.2f}")
        print(f"enob{tone_bin}_bits = {enob:.3f}")
    print(f"output_tau_p_ps = {constants['outp'] * 1e12:.2f}")
    print(f"output_tau_n_ps = {constants['outn'] * 1e12:.2f}")
    print(f"msb_delay_on_ps = {delays[('on', 0)] * 1e12:.1f}")
    print(f"msb_delay_off_ps = {delays[('off', 0)] * 1e12:.1f}")
    for (transition, pin), charge in sorted(glitches.items()):
        print(f"glitch_{transition}_{pin}_fc = {charge * 1e15:.5f}")
    print(f"array_conductance_us = {conductance * 1e6:.4g}")
    print(f"unit_gm_over_id = {gm_over_i:.4g}")
    print(f"crossing_lane_s = {crossing_seconds:.0f}")
    print(f"cells_step_lane_s = {cells_seconds:.0f}")
    print(f"model_tones_s = {model_seconds:.1f}")


# ----------------------------------------------------------------------------
# Every odd bin
# ----------------------------------------------------------------------------
def bins(parameters, folder):
    scalars, _ = read_parameters(parameters)
    os.makedirs(folder, exist_ok=True)
    binary = compile_model(folder)
    rows = []
    for tone_bin in range(1, 64, 2):
        sfdr, _, enob = model_tone(binary, parameters, int(scalars["trim_code"]), tone_bin, folder)
        rows.append((tone_bin, sfdr, enob))
        print(f"bin {tone_bin:>3}   SFDR {sfdr:7.2f} dBc   ENOB {enob:6.3f} bit")
    with open(os.path.join(folder, "sfdr_bins.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bin", "sfdr_dbc", "enob_bits"])
        writer.writerows((tone_bin, f"{sfdr:.2f}", f"{enob:.3f}") for tone_bin, sfdr, enob in rows)
    worst = min(rows, key=lambda row: row[1])
    print(f"worst_bin = {worst[0]}")
    print(f"worst_sfdr_dbc = {worst[1]:.2f}")


# ----------------------------------------------------------------------------
# Mismatch draws
# ----------------------------------------------------------------------------
def unit_sigma(runs):
    """Relative sigma of one unit current from static sample runs at tt_1v80_27.

    Each cell's current over its units, against the run's mean unit current,
    has the variance sigma^2 (1/n - 1/255) for a cell of n independent units.
    """
    files = sorted(glob.glob(os.path.join(runs, "tt_1v80_27_sample_*", "cells.dat")))
    if not files:
        fail(f"no tt_1v80_27_sample_*/cells.dat under {runs}")
    units = np.array(UNITS, dtype=float)
    terms = []
    for path in files:
        states = linearity.read_steps(path, linearity.STATES)
        cell = states[1:] - states[0]
        per_unit = np.sum(cell) / np.sum(units)
        error = cell / (units * per_unit) - 1
        terms.extend(error ** 2 / (1 / units - 1 / np.sum(units)))
    return math.sqrt(float(np.mean(terms))), len(files)


def mismatch_draws(cells, sigma, draws=MISMATCH_DRAWS, seed=MISMATCH_SEED):
    """Peak INL and DNL of DRAWS arrays whose units vary by SIGMA."""
    generator = np.random.default_rng(seed)
    units = np.array(UNITS, dtype=float)
    nominal = np.asarray(cells, dtype=float)
    results = []
    for _ in range(draws):
        spread = generator.normal(0.0, sigma, size=CELLS) * np.sqrt(units)
        current = nominal * (1 + spread / units)
        inl, dnl = linearity.linearity(linearity.from_cells(np.concatenate(([0.0], current))))
        results.append((float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))))
    return results


def mismatch(parameters, runs, folder):
    _, cells = read_parameters(parameters)
    sigma, count = unit_sigma(runs)
    differential = np.array(cells["on_p_a"]) + np.array(cells["on_n_a"])
    results = mismatch_draws(differential, sigma)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "mismatch.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "inl_peak_lsb", "dnl_peak_lsb"])
        writer.writerows((draw, f"{inl:.4f}", f"{dnl:.4f}") for draw, (inl, dnl) in enumerate(results))
    inl = np.array([row[0] for row in results])
    dnl = np.array([row[1] for row in results])
    print(f"unit_sigma_pct = {100 * sigma:.3f}   ({count} static sample runs)")
    print(f"draws = {len(results)}   seed = {MISMATCH_SEED}")
    print(f"{'':<8} {'mean':>8} {'sigma':>8} {'99 %':>8} {'worst':>8}")
    for name, values in (("INL", inl), ("DNL", dnl)):
        print(f"{name:<8} {np.mean(values):8.4f} {np.std(values):8.4f} "
              f"{np.percentile(values, 99):8.4f} {np.max(values):8.4f}")


def main(arguments):
    if not arguments:
        bench()
    elif arguments[0] == "bins" and len(arguments) == 3:
        bins(*arguments[1:])
    elif arguments[0] == "mismatch" and len(arguments) == 4:
        mismatch(*arguments[1:])
    else:
        fail("usage: model.py | model.py bins PARAMS FOLDER | model.py mismatch PARAMS RUNS FOLDER")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
