import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import run_cost  # noqa: E402

CASES = ROOT / "tests" / "cases" / "run_cost"


def by_run(rows):
    return {(bench, point): (cpu, peak, source) for bench, point, cpu, peak, source in rows}


# Known answers

def test_probe_lines_add_cpu_and_keep_the_largest_peak():
    rows, totals = run_cost.report(CASES / "known")
    cpu, peak, source = by_run(rows)[("rx", "tt_027C_1v80")]
    assert cpu == pytest.approx(3.75)
    assert peak == pytest.approx(120.5)
    assert source == "run cost lines"
    assert totals["rx"][0] == pytest.approx(7.75)
    assert totals["rx"][1] == pytest.approx(130.0)
    assert totals["rx"][2:] == [2, 2]


def test_time_block_wins_over_the_lines_inside_it():
    rows, _ = run_cost.report(CASES / "known")
    cpu, peak, source = by_run(rows)[("supply", "tt_027C_1v80")]
    assert cpu == pytest.approx(620.75)
    assert peak == pytest.approx(2048.0)
    assert source == "whole command"


def test_run_without_figures_says_so():
    rows, totals = run_cost.report(CASES / "known")
    cpu, peak, source = by_run(rows)[("line", "tt_027C_1v80")]
    assert cpu is None and peak is None
    assert source == "no CPU figure in its logs, ngspice elapsed 1520 s"
    assert totals["line"] == [0.0, 0.0, 1, 0]


def test_table_prints_none_and_never_zero(capsys):
    run_cost.show(*run_cost.report(CASES / "known"))
    printed = capsys.readouterr().out
    assert "| line | tt_027C_1v80 | none | none | no CPU figure in its logs, ngspice elapsed 1520 s |" in printed
    assert "| line | 0 of 1 | none | none | none |" in printed
    assert "| supply | tt_027C_1v80 | 620.8 | 2048 | whole command |" in printed
    assert "benches with runs that left no CPU figure: line" in printed


@pytest.mark.parametrize("order", [1, -1])
def test_largest_peak_in_either_order(order):
    lines = ["run cost: 1.00 CPU s, 900.0 MB peak", "run cost: 2.00 CPU s, 300.0 MB peak"][::order]
    found, whole, failed = run_cost.cost_lines(lines, "log")
    assert failed == [] and whole == []
    assert max(peak for _, peak in found) == 900.0
    assert sum(cpu for cpu, _ in found) == pytest.approx(3.0)


def test_time_block_adds_user_and_system():
    lines = ["\tUser time (seconds): 10.00", "\tSystem time (seconds): 2.50",
             "\tMaximum resident set size (kbytes): 1024"]
    assert run_cost.gnu_time(lines, "log") == [(12.5, 1.0)]


def test_failed_probe_leaves_no_figure(tmp_path):
    folder = tmp_path / "spec" / "pd" / "tt_027C_1v80"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("run cost: 5.00 CPU s, 10.0 MB peak\n"
                                    "run cost: none (no ngspice process above this one)\n")
    cpu, peak, source = run_cost.run_cost(folder)
    assert cpu is None and peak is None
    assert "no ngspice process above this one" in source


# Missing or garbled input

def test_garbled_cost_line_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.report(CASES / "garbled")


@pytest.mark.parametrize("lines", [
    ["\tUser time (seconds): 10.00", "\tMaximum resident set size (kbytes): 1024"],
    ["\tUser time (seconds): 10.00", "\tSystem time (seconds): 2.50"],
    ["\tUser time (seconds): ten", "\tSystem time (seconds): 2.50",
     "\tMaximum resident set size (kbytes): 1024"],
])
def test_broken_time_block_fails(lines):
    with pytest.raises(run_cost.CostError):
        run_cost.gnu_time(lines, "log")


def test_negative_figure_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.cost_lines(["run cost: -1.00 CPU s, 10.0 MB peak"], "log")


def test_missing_output_fails(tmp_path):
    with pytest.raises(run_cost.CostError):
        run_cost.report(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(run_cost.CostError):
        run_cost.report(tmp_path)


def test_command_line_fails_on_missing_output(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "run_cost.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no spec folder" in done.stderr


# Probe

def test_probe_reads_a_live_process():
    cpu, peak = run_cost.process_cost(os.getpid())
    assert cpu > 0
    assert 5 < peak < 4096


def test_probe_names_the_missing_process():
    with pytest.raises(run_cost.CostError):
        run_cost.probe("no_such_process_name")


def test_line_with_children_covers_the_probes(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt_027C_1v80"
    (folder / "runs").mkdir(parents=True)
    (folder / "runs" / "loop.log").write_text("run cost: 900.00 CPU s, 3300.0 MB peak (ngspice process 7)\n")
    (folder / "command.log").write_text("locked = 1\n"
                                        "run cost: 950.50 CPU s, 3310.0 MB peak, process 5 with children\n")
    assert run_cost.run_cost(folder) == (pytest.approx(950.5), pytest.approx(3310.0), "whole command")


def test_own_cost_counts_this_process():
    line = run_cost.own_cost()
    found, whole, failed = run_cost.cost_lines([line], "log")
    assert found == [] and failed == []
    cpu, peak = whole[0]
    assert cpu > 0
    assert 5 < peak < 4096


def test_garbled_elapsed_line_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.elapsed(["Total elapsed time (seconds) = many"], "log")
