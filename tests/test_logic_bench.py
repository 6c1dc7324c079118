import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read(name):
    return (CASES / name).read_text()


def test_counts_add_up():
    result = logic.combine(read("model_ok.txt"), read("rtl_ok.txt"))
    assert result == {"failures": 3, "scenarios_passed": 7, "listed_misses": 2, "unknown_outputs": 3}


def test_latch_report_missing_counts_as_failure():
    rtl = read("rtl_ok.txt").replace("synthesis: no latches", "synthesis: failed or latches inferred")
    assert logic.combine(read("model_ok.txt"), rtl)["failures"] == 4


def test_missing_figure_fails():
    model = read("model_ok.txt").replace("scenarios_passed = 7", "")
    with pytest.raises(ValueError, match="scenarios_passed"):
        logic.combine(model, read("rtl_ok.txt"))


def test_garbled_count_fails():
    rtl = read("rtl_ok.txt").replace("unknown_outputs = 3", "unknown_outputs = three")
    with pytest.raises(ValueError, match="unknown_outputs"):
        logic.combine(read("model_ok.txt"), rtl)


def test_conflicting_repeat_fails():
    with pytest.raises(ValueError, match="twice"):
        logic.figures("failures = 0\nfailures = 1\n")


def test_failed_rtl_script_counts_as_failure():
    assert logic.combine(read("model_ok.txt"), read("rtl_ok.txt"), rtl_status=1)["failures"] == 4
