# ============================================================================
# test_wiring.py           common-source capacitance of a known netlist
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "measure" / "wiring.py"
CASE = ROOT / "tests" / "cases" / "wiring" / "array.spice"

# Sums of the case by hand, in fF. The 100 fF on cs0 in unit_source is not
# part of current_array, and cs15 and cs18 lie outside the MSB range.
EXPECTED = {f"cs{cell}_ff": 20.0 for cell in range(19)}
EXPECTED.update({"cs3_ff": 32.0, "cs4_ff": 22.0, "cs9_ff": 16.0, "cs15_ff": 5.5,
                 "cs16_ff": 20.5, "cs18_ff": 40.0,
                 "cs_max_ff": 32.0, "cs_spread_pct": 100.0, "cs_coupling_ff": 2.5,
                 "ioutp_ff": 13.0, "ioutn_ff": 11.0})


def run(*arguments, netlist=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def printed(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def edited(tmp_path, *replacements):
    text = CASE.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "array.spice"
    path.write_text(text)
    return path


def test_known_sums():
    figures = printed(run(CASE))
    assert list(figures) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_netlist_from_environment():
    assert printed(run(netlist=CASE)) == printed(run(CASE))


def test_largest_and_smallest_in_either_order(tmp_path):
    # cs3 (largest) and cs9 (smallest) trade places.
    path = edited(tmp_path, ("cs3", "csX"), ("cs9", "cs3"), ("csX", "cs9"))
    figures = printed(run(path))
    assert figures["cs3_ff"] == pytest.approx(16.0, abs=1e-3)
    assert figures["cs9_ff"] == pytest.approx(32.0, abs=1e-3)
    assert figures["cs_max_ff"] == pytest.approx(32.0, abs=1e-3)
    assert figures["cs_spread_pct"] == pytest.approx(100.0, abs=1e-3)


@pytest.mark.parametrize("old, new", [
    ("C9 AVSS cs9 1.5e-14", "C9 AVSS cs9 fifteen"),
    ("C9 AVSS cs9 1.5e-14", "C9 AVSS cs9"),
    ("C7 AVSS cs7 2e-14", "* no cs7"),
    ("C23 IOUTN AVSS 1.1e-14", "* no IOUTN capacitor"),
    (".ends current_array", "* no end"),
    (".subckt current_array", ".subckt other_array"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    result = run(edited(tmp_path, (old, new)))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "none.spice").returncode != 0
    assert run().returncode != 0
