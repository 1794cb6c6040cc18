# ============================================================================
# test_gradient.py         gradient figures and the layout unit reader
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "gradient.py"
CASES = ROOT / "tests" / "cases" / "gradient"
sys.path.insert(0, str(SCRIPT.parent))
import gradient  # noqa: E402

LSB_COUNTS = {15: 1, 16: 2, 17: 4, 18: 8}
UNIT_UM = 0.005

# Known answers of the placement below, by hand. MSB cell k sits at x = 10k
# um, half its units at y = +10 um and half at y = -10 um, and the LSB units
# at the centre, so every unit current sums to exactly 255 at full scale.
# Linear, along x: INL = 16 g / 140 * sum(10 (k - 7), k < m), worst at m = 7,
# 16 * 0.01 / 140 * 280 = 0.32 LSB.
# Quadratic: cell k carries 16 (1 + g d_k), d_k = ((k - 7)^2 + 1) / 50, and
# the sum of d_k is 5.9. INL is worst at code 48, (255 * 0.16 * 2.26 - 0.16 *
# 5.9 * 48) / (255 + 0.16 * 5.9); DNL at the steps into cells 0 and 14,
# 1.16 * 255 / (255 + 0.16 * 5.9) - 1.
LINEAR_INL = 0.32
QUADRATIC_INL = (255 * 0.16 * 2.26 - 0.16 * 5.9 * 48) / (255 + 0.16 * 5.9)
QUADRATIC_DNL = 1.16 * 255 / (255 + 0.16 * 5.9) - 1


def placement():
    units = []
    for cell in range(15):
        for index in range(16):
            units.append((10.0 * cell, 10.0 if index % 2 else -10.0, cell))
    for cell, count in LSB_COUNTS.items():
        units += [(70.0, 0.0, cell)] * count
    return units


def write_ext(path, units):
    """A flat .ext of source and cascode pairs, centres at UNITS, and a dummy."""
    lines = ["tech sky130A", "style ngspice()", "scale 1000 1 500000"]
    for index, (x, y, cell) in enumerate(units):
        corner_x = round((x - 2.0) / UNIT_UM)
        corner_y = round((y - 2.0) / UNIT_UM)
        middle = f"m_u{index}"
        lines.append(f'device msubckt sky130_fd_pr__nfet_01v8 {corner_x} {corner_y} '
                     f'{corner_x + 1} {corner_y + 1} l=800 w=800 "AVSS" "VBN" 1600 0 '
                     f'"AVSS" 800 0 "{middle}" 800 0')
        lines.append(f'device msubckt sky130_fd_pr__nfet_01v8 {corner_x} {corner_y + 1000} '
                     f'{corner_x + 1} {corner_y + 1001} l=200 w=400 "AVSS" "VBC" 400 0 '
                     f'"{middle}" 400 0 "CS{cell}" 400 0')
    lines.append('device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=800 w=800 "AVSS" "AVSS" '
                 '1600 0 "AVSS" 800 0 "AVSS" 800 0')
    path.write_text("\n".join(lines) + "\n")
    return path


def write_netlist(path, units):
    """The extracted SPICE of the units that write_ext draws."""
    lines = [".subckt current_array AVSS VBN VBC IOUTP IOUTN"]
    for index, (_, _, cell) in enumerate(units):
        lines.append(f"X{2 * index} m_u{index} VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=4")
        lines.append(f"X{2 * index + 1} cs{cell} VBC m_u{index} AVSS sky130_fd_pr__nfet_01v8 w=2 l=1")
    lines.append(".ends current_array")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_known_placement():
    linear, quadratic_inl, quadratic_dnl = gradient.figures(placement())
    assert linear == pytest.approx(LINEAR_INL, abs=1e-6)
    assert quadratic_inl == pytest.approx(QUADRATIC_INL, abs=1e-6)
    assert quadratic_dnl == pytest.approx(QUADRATIC_DNL, abs=1e-6)


@pytest.mark.parametrize("turn", [lambda x, y: (y, x), lambda x, y: (-x, y)])
def test_worst_direction_in_either_order(turn):
    units = [(*turn(x, y), cell) for x, y, cell in placement()]
    linear, quadratic_inl, quadratic_dnl = gradient.figures(units)
    assert linear == pytest.approx(LINEAR_INL, abs=1e-6)
    assert quadratic_inl == pytest.approx(QUADRATIC_INL, abs=1e-6)
    assert quadratic_dnl == pytest.approx(QUADRATIC_DNL, abs=1e-6)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def test_reader_takes_cells_from_cascode_drains():
    units = gradient.read_units(str(CASES / "units.ext"))
    assert units == [(pytest.approx(7.0), pytest.approx(12.0), 3),
                     (pytest.approx(17.0), pytest.approx(12.0), 18)]


def test_main_reads_known_placement(tmp_path):
    figures = printed(run(write_ext(tmp_path / "array.ext", placement())))
    assert figures["linear_inl_lsb"] == pytest.approx(LINEAR_INL, abs=1e-4)
    assert figures["quadratic_inl_lsb"] == pytest.approx(QUADRATIC_INL, abs=1e-4)
    assert figures["quadratic_dnl_lsb"] == pytest.approx(QUADRATIC_DNL, abs=1e-4)
    assert figures["units"] == 255


def test_netlist_reader():
    assert gradient.netlist_cells(str(CASES / "units.spice")) == {"m_r1c1": 3, "m_r1c2": 18}


def test_main_checks_extracted_netlist(tmp_path):
    units = placement()
    ext = write_ext(tmp_path / "array.ext", units)
    assert printed(run(ext, write_netlist(tmp_path / "same.spice", units)))["units"] == 255

    units[0], units[16] = (*units[0][:2], 1), (*units[16][:2], 0)
    result = run(ext, write_netlist(tmp_path / "other.spice", units))
    assert result.returncode != 0
    assert "2 middle nets differ" in result.stderr
    assert run(ext, tmp_path / "none.spice").returncode != 0


def test_missing_unit_fails(tmp_path):
    result = run(write_ext(tmp_path / "array.ext", placement()[1:]))
    assert result.returncode != 0
    assert "254 active units" in result.stderr


def test_unit_in_wrong_cell_fails(tmp_path):
    units = placement()
    units[0] = (units[0][0], units[0][1], 1)
    result = run(write_ext(tmp_path / "array.ext", units))
    assert result.returncode != 0
    assert "cell 0 has 15 units" in result.stderr


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.ext").returncode != 0


@pytest.mark.parametrize("old, new", [
    ('"CS3" 400 23200,858', '"IOUTP" 400 23200,858'),
    ('l=800 w=800 "AVSS" "VBN" 1600 0 "AVSS" 800 46400,1716 "m_r1c1" 800 46400,1716',
     'l=800 w=800 "AVSS" "VBN" 1600 0 "AVSS" 800 46400,1716'),
    ('1000 2000 1001 2001', '1000 2000.5 1001 2001'),
    ('"m_r1c2" 800 46400,1716 "AVSS"', '"m_r1c1" 800 46400,1716 "AVSS"'),
    ('"AVSS" "VBC" 400 0 "cs18"', '"AVSS" "SWP3" 400 0 "cs18"'),
    ("scale 1000 1 500000\n", ""),
])
def test_garbled_ext_fails(tmp_path, old, new):
    text = (CASES / "units.ext").read_text()
    assert old in text
    path = tmp_path / "units.ext"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SystemExit) as stop:
        gradient.read_units(str(path))
    assert stop.value.code != 0
