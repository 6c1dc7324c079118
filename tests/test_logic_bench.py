import importlib.util
import shutil
import subprocess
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


# Lost-reference test on a copy of the RTL with the heartbeat timeout planted at 127 cycles
def lost_ref_stop_8us(work, patch=None):
    shutil.copytree(ROOT / "rtl", work / "rtl")
    if patch is not None:
        subprocess.run(["patch", "-s", "-p1", "-d", str(work)], input=(CASES / patch).read_text(),
                       text=True, check=True)
    binary = work / "lost_ref.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_lost_ref",
                    *sorted(str(path) for path in (work / "rtl").glob("*.sv")),
                    str(ROOT / "tests" / "rtl" / "tb_lost_ref.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(binary), "+case=stop_8us", "+cfg_mhz=10"],
                          capture_output=True, text=True, timeout=300)


def test_stop_8us_passes_on_the_rtl(tmp_path):
    done = lost_ref_stop_8us(tmp_path)
    assert done.returncode == 0, done.stdout
    assert "stop_8us failures = 0" in done.stdout


def test_silent_limit_127_misses_the_8us_stop(tmp_path):
    done = lost_ref_stop_8us(tmp_path, "silent_limit_127.patch")
    assert done.returncode != 0
    assert "FAIL stop_8us" in done.stdout
    assert "lock port high with the reference stopped" in done.stdout
