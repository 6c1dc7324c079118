"""Tests of the flow script's metrics reader."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


# Figures read exactly

def test_met_run_read_exactly():
    figures = run_flow.read_figures(CASES / "met")
    assert figures["setup_slack_ns"] == pytest.approx(0.412)
    assert figures["hold_slack_ns"] == pytest.approx(0.0851692)
    assert figures["route_violations"] == 0


def test_missed_run_keeps_sign_and_order():
    # Here setup is below hold, where the met case has it above, so a swap fails one of them
    figures = run_flow.read_figures(CASES / "missed")
    assert figures["setup_slack_ns"] == pytest.approx(-0.955446)
    assert figures["hold_slack_ns"] == pytest.approx(0.17)
    assert figures["route_violations"] == 3


def test_printed_lines():
    text = run_flow.format_figures(run_flow.read_figures(CASES / "missed"))
    assert text.splitlines() == [
        "setup_slack_ns = -0.9554",
        "hold_slack_ns = 0.1700",
        "route_violations = 3",
    ]


# Inputs that must fail

@pytest.mark.parametrize("case", [
    "garbled", "no_key", "text_value", "unconstrained", "partial_count", "no_route",
])
def test_bad_reports_fail(case):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures(CASES / case)


def test_missing_folder_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures(CASES / "absent")


def test_report_only_without_run_exits_non_zero(tmp_path, capsys):
    assert run_flow.main(["--report-only", "--work", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


# Code driver load

def test_code_driver_load_from_project_netlist():
    # the controller's pin sees the first stage only: (1.0 + 0.65) um x 0.15 um of gate
    load = run_flow.code_driver_input_ff(ROOT / "spice" / "code_driver.spice")
    assert load == pytest.approx(1.65 * 0.15 * run_flow.OXIDE_FF_PER_UM2)


def test_code_driver_load_counts_only_its_input_gates():
    # Doubled widths on the first stage. The second stage (gated by out_b, twice as wide
    # again), a device of another cell and a device gated by out must not count.
    load = run_flow.code_driver_input_ff(CASES / "netlist" / "two_cells.spice")
    assert load == pytest.approx(3.3 * 0.15 * run_flow.OXIDE_FF_PER_UM2)


@pytest.mark.parametrize("name", ["no_sizes.spice", "wrong_cell.spice", "absent.spice"])
def test_bad_netlists_fail(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.code_driver_input_ff(CASES / "netlist" / name)


def test_flow_that_cannot_start_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    arguments = ["--work", str(tmp_path / "run"), "--netlist", str(ROOT / "spice" / "code_driver.spice")]
    assert run_flow.main(arguments) == 1
    assert "=" not in capsys.readouterr().out
