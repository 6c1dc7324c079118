import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import run_cost  # noqa: E402

BUSY = """
import time
start = time.process_time()
while time.process_time() - start < 0.6:
    pass
print(time.process_time())
"""

ENDING = """
import sys
sys.path.insert(0, {benches!r})
import run_cost
try:
    {body}
finally:
    run_cost.record_command_cost()
"""


def whole_figure(text):
    found, whole, failed = run_cost.cost_lines(text.splitlines(), "output")
    assert found == [] and failed == []
    assert len(whole) == 1
    return whole[0]


def without_signoff():
    return {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}


def end_with(body, folder=None):
    environment = without_signoff()
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    script = ENDING.format(benches=str(ROOT / "benches"), body=body)
    return subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True)


# Known answer

def test_own_cost_adds_a_waited_child():
    before, _ = whole_figure(run_cost.own_cost())
    child = subprocess.run([sys.executable, "-c", BUSY], capture_output=True, text=True, check=True)
    after, _ = whole_figure(run_cost.own_cost())
    assert after - before == pytest.approx(float(child.stdout), abs=0.15)


# Where the line goes

@pytest.mark.parametrize("body", ["pass", "sys.exit(0)", "sys.exit(None)"])
def test_success_prints_the_line_last(tmp_path, body):
    done = end_with(f"print('figure = 1'); {body}", tmp_path)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[0] == "figure = 1"
    whole_figure(lines[-1])
    assert not (tmp_path / "run_cost.log").exists()


@pytest.mark.parametrize("body, status", [
    ("print('bench failed', file=sys.stderr); sys.exit(1)", 1),
    ("sys.exit('bench failed')", 1),
    ("raise ValueError('bench failed')", 1),
])
def test_failure_keeps_its_reason_last(tmp_path, body, status):
    done = end_with(body, tmp_path)
    assert done.returncode == status
    assert "run cost" not in done.stdout + done.stderr
    assert "bench failed" in done.stderr.splitlines()[-1]
    whole_figure((tmp_path / "run_cost.log").read_text())


def test_failure_outside_signoff_prints_the_line():
    done = end_with("sys.exit(3)")
    assert done.returncode == 3
    whole_figure(done.stdout)


# Every command bench, stopped before its first simulation

@pytest.mark.parametrize("bench, command", [
    ("flow", ["flow/run_flow.py", "--report-only", "--work", "{work}"]),
    ("logic", ["benches/logic.py"]),
    ("model", ["benches/model.py"]),
    ("supply", ["benches/supply.py"]),
    ("trial", ["benches/trial.py"]),
])
def test_bench_leaves_its_cost_when_it_stops(tmp_path, bench, command):
    # With SIGNOFF_DIR alone each bench stops before it starts a tool.
    folder = tmp_path / "signoff" / "spec" / bench / "tt_027C_1v80"
    folder.mkdir(parents=True)
    environment = dict(without_signoff(), SIGNOFF_DIR=str(folder))
    arguments = [argument.format(work=tmp_path / "work") for argument in command]
    done = subprocess.run([sys.executable] + arguments, cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "run cost" not in done.stdout + done.stderr

    (folder / "command.log").write_text(done.stdout + done.stderr)
    rows, _ = run_cost.report(tmp_path / "signoff")
    (_, _, cpu, peak, source), = rows
    assert source == "whole command"
    assert 0 < cpu < 60
    assert 5 < peak < 4096
