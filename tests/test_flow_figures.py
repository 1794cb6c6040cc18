# ============================================================================
# test_flow_figures.py     known reports through flow/figures.py
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases" / "flow"
CORNERS = ("slow_cold", "slow_hot", "fast_cold", "fast_hot")


def timing(setup=None, hold=None, late=None, early=None):
    """Timing report with a base of 1 ns slack and 1.0 ns arrival everywhere."""
    setup = setup or {}
    hold = hold or {}
    late = late or {}
    early = early or {}
    lines = []
    for corner in CORNERS:
        lines.append(f"slack setup  {corner:10s} {setup.get(corner, 1.0):.4f}")
        lines.append(f"slack hold   {corner:10s} {hold.get(corner, 1.0):.4f}")
    for corner in CORNERS:
        for side, special in (("max", late), ("min", early)):
            for index in range(19):
                value = special.get((corner, index), 1.0)
                lines.append(f"output {side:3s} {corner:10s} out[{index}]  {value:.4f}")
    return "\n".join(lines) + "\n"


def run(folder, text, route="5_2_route.json"):
    (folder / "csdac_timing.rpt").write_text(text)
    shutil.copy(CASES / "6_finish.rpt", folder / "6_finish.rpt")
    shutil.copy(CASES / route, folder / "5_2_route.json")
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(folder)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def test_known_reports(tmp_path):
    values = figures(run(tmp_path, timing(setup={"slow_hot": 0.25}, hold={"fast_cold": -0.04},
                                          late={("slow_cold", 7): 1.9},
                                          early={("fast_hot", 3): 0.5})))
    assert values["setup_slack_ns"] == pytest.approx(0.25)
    assert values["hold_slack_ns"] == pytest.approx(-0.04)
    assert values["route_violations"] == 3
    assert values["logic_power_mw"] == pytest.approx(2.5)
    assert values["logic_delay_max_ns"] == pytest.approx(1.9)
    assert values["logic_delay_min_ns"] == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_slack_either_order(tmp_path, first, second):
    values = figures(run(tmp_path, timing(setup={"slow_cold": first, "fast_hot": second},
                                          hold={"slow_hot": second, "fast_cold": first})))
    assert values["setup_slack_ns"] == pytest.approx(0.2)
    assert values["hold_slack_ns"] == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(1.7, 1.8), (1.8, 1.7)])
def test_window_either_order(tmp_path, first, second):
    late = {("slow_cold", 0): first, ("slow_hot", 18): second}
    early = {("fast_cold", 5): first - 1.2, ("fast_hot", 6): second - 1.2}
    values = figures(run(tmp_path, timing(late=late, early=early)))
    assert values["logic_delay_max_ns"] == pytest.approx(1.8)
    assert values["logic_delay_min_ns"] == pytest.approx(0.5)


def test_window_ignores_other_corner(tmp_path):
    values = figures(run(tmp_path, timing(late={("fast_cold", 2): 3.0},
                                          early={("slow_hot", 2): 0.1})))
    assert values["logic_delay_max_ns"] == pytest.approx(1.0)
    assert values["logic_delay_min_ns"] == pytest.approx(1.0)


def test_missing_line_fails(tmp_path):
    text = "\n".join(line for line in timing().splitlines()
                     if not line.startswith("output min fast_hot   out[11]"))
    assert run(tmp_path, text).returncode != 0


def test_missing_slack_fails(tmp_path):
    text = "\n".join(line for line in timing().splitlines() if "hold   slow_cold" not in line)
    assert run(tmp_path, text).returncode != 0


def test_garbled_value_fails(tmp_path):
    text = timing().replace("slack setup  fast_cold  1.0000", "slack setup  fast_cold  INF?")
    assert run(tmp_path, text).returncode != 0


def test_missing_route_count_fails(tmp_path):
    assert run(tmp_path, timing(), route="5_2_route_missing.json").returncode != 0


def test_missing_power_corner_fails(tmp_path):
    result = run(tmp_path, timing())
    assert result.returncode == 0
    power = (tmp_path / "6_finish.rpt").read_text().replace("Corner: fast_hot", "Corner: other")
    (tmp_path / "6_finish.rpt").write_text(power)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_report_fails(tmp_path):
    run(tmp_path, timing())
    (tmp_path / "csdac_timing.rpt").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_power_outside_its_section_ignored(tmp_path):
    run(tmp_path, timing())
    text = (tmp_path / "6_finish.rpt").read_text()
    path = "Corner: fast_cold\nTotal                  9.00e-02   9.00e-02   9.00e-02   9.00e-02 100.0%\n"
    (tmp_path / "6_finish.rpt").write_text(path + text)
    values = figures(subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path)],
                                    capture_output=True, text=True))
    assert values["logic_power_mw"] == pytest.approx(2.5)
