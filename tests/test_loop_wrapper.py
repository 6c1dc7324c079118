import string
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_hold(tmp_path):
    """The bench host in its hold mode under d_cosim, preset at (1, 16) with three preset votes.

    The early source reads early until 38 ns and late after, so the votes at the clk_div edges of
    15.7, 25.7 and 35.7 ns move the code up three times, and the edge at 45.7 ns reads late
    without a vote.
    """
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "loop_ctrl_wrap",
                    "-Ploop_ctrl_wrap.PresetCoarse=1", "-Ploop_ctrl_wrap.PresetFine=16",
                    "-Ploop_ctrl_wrap.HoldCycles=2", "-Ploop_ctrl_wrap.Hold=1",
                    "-Ploop_ctrl_wrap.PresetVotes=3", "-o", str(tmp_path / "loop_ctrl.vvp"),
                    *sources, str(ROOT / "benches" / "loop_ctrl_wrap.sv")], check=True)
    outputs = ([f"c{i}" for i in reversed(range(15))] + ["spare"] + [f"f{i}" for i in reversed(range(127))]
               + ["run", "trial", "reset", "lock", "range", "fin"])
    deck = string.Template((CASES / "loop_wrapper_hold.sp").read_text()).substitute(outputs=" ".join(outputs))
    (tmp_path / "hold.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(tmp_path / "hold.sp")], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def test_hold_mode_votes_and_stop(tmp_path):
    log = run_hold(tmp_path)
    sys.path.insert(0, str(ROOT / "benches"))
    import loop
    assert loop.log_failure(log) is None

    trace = loop_measure.read_trace(tmp_path / "loop_trace.txt")
    assert trace.preset == (1, 16)
    assert trace.release == pytest.approx(10.726e-9, abs=2e-12)
    assert len(trace.votes) == 3
    rows = [(row["coarse"], row["fine"], row["early"], row["lock"]) for row in trace.cycles if row["time"] > 11e-9]
    assert rows == [(1, 16, "1", "1"), (1, 17, "1", "1"), (1, 18, "1", "1"), (1, 19, "0", "1")]

    # the flag rises on the falling clk_div edge at 50.7 ns, half a cycle from any code change
    assert trace.finish == pytest.approx(50.726e-9, abs=2e-12)
    waves = loop_measure.read_waves(tmp_path / "waves.txt")
    loop_measure.check_finished(waves, trace, 100e-9)
    assert loop_measure.column(waves, "time")[-1] < 52e-9


def test_settle_mode_on_a_stand_in_core(tmp_path):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "loop_fake_core_tb", "-o", str(tmp_path / "fake.vvp"), *sources,
                    str(CASES / "loop_fake_core_tb.sv"), str(ROOT / "benches" / "loop_ctrl_wrap.sv")], check=True)
    subprocess.run(["vvp", "-n", str(tmp_path / "fake.vvp")], cwd=tmp_path, check=True, capture_output=True,
                   timeout=120)
    sys.path.insert(0, str(ROOT / "benches"))
    import loop

    trace = loop_measure.read_trace(tmp_path / "loop_trace.txt")
    # the release waits until the override has stepped the coarse code back to 0
    before_release = [row for row in trace.cycles if row["time"] < trace.release]
    assert before_release[-1]["coarse"] == 0 and before_release[-1]["state"] == 4
    assert max(row["coarse"] for row in before_release) > 0
    # lock dithers between 70 and 71, and the flag rises half a controller cycle after a clk_div edge
    assert loop.settle_figures(trace, 1.25e-9)["lock_code"] == (0, 70)
    assert (trace.finish - trace.cycles[-1]["time"]) == pytest.approx(5e-9, abs=2e-12)
