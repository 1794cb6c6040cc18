# ============================================================================
# test_logic_bench.py      bench output through benches/logic.py
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_known_log():
    values = logic.figures((CASES / "run.log").read_text())
    assert values == {"failures": 7, "reset_unknowns": 19}


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_each_count_kept(first, second):
    values = logic.figures(f"failures = {first}\nreset_unknowns = {second}\n")
    assert values == {"failures": first, "reset_unknowns": second}


def test_missing_count_fails():
    text = (CASES / "run.log").read_text().replace("reset_unknowns = 19\n", "")
    with pytest.raises(logic.BenchError):
        logic.figures(text)


def test_garbled_count_fails():
    with pytest.raises(logic.BenchError):
        logic.figures("failures = x\nreset_unknowns = 0\n")


def test_negative_count_fails():
    with pytest.raises(logic.BenchError):
        logic.figures("failures = -1\nreset_unknowns = 0\n")


def test_repeated_count_fails():
    with pytest.raises(logic.BenchError):
        logic.figures("failures = 0\nfailures = 2\nreset_unknowns = 0\n")


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert logic.main([str(tmp_path / "run")]) == 1
