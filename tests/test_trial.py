import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trial  # noqa: E402
import trial_measure  # noqa: E402
from trial_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def known():
    waves = trial_measure.read_waves(CASES / "trial_waves_known.txt")
    time = trial_measure.column(waves, "time")
    return waves, time


def test_edges_of_known_waves():
    waves, time = known()
    edges = {name: trial_measure.crossings(time, trial_measure.column(waves, f"v({name})"), VDD / 2)
             for name in ("clk_div", "xcore.l0", "xcore.l4", "xcore.p0")}
    assert edges["clk_div"] == pytest.approx([1.05e-9, 9.05e-9], abs=1e-15)
    assert edges["xcore.l0"] == pytest.approx([1.55e-9], abs=1e-15)
    assert edges["xcore.l4"] == pytest.approx([2.5e-9], abs=1e-15)
    assert edges["xcore.p0"] == pytest.approx([3.25e-9], abs=1e-15)

    falling = trial_measure.crossings(time, trial_measure.column(waves, "v(early)"), VDD / 2, rising=False)
    assert falling == pytest.approx([3.75e-9], abs=1e-15)


def test_early_read_at_the_next_clk_div_rise():
    waves, time = known()
    early = trial_measure.column(waves, "v(early)")
    assert trial_measure.logic_level(trial_measure.value_at(time, early, 1.05e-9), VDD) == 1
    assert trial_measure.logic_level(trial_measure.value_at(time, early, 9.05e-9), VDD) == 0


def test_undecided_early_fails():
    with pytest.raises(MeasureError):
        trial_measure.logic_level(0.9, VDD)
    _, time = known()
    with pytest.raises(MeasureError):
        trial_measure.value_at(time, [0.0] * len(time), 11e-9)


def test_boundaries_matched_and_missed():
    rises = [1.05e-9, 9.05e-9]
    matched = trial_measure.match_boundaries([1.5e-9, 9.5e-9], rises, 0.85e-9, 0.15e-9)
    assert matched == pytest.approx(rises)

    # a rise after the code change, or none at all, fails
    with pytest.raises(MeasureError):
        trial_measure.match_boundaries([1.0e-9], rises, 0.85e-9, 0.15e-9)
    with pytest.raises(MeasureError):
        trial_measure.match_boundaries([5e-9], rises, 0.85e-9, 0.15e-9)


def test_flip_code_known_answer():
    assert trial_measure.flip_code([50, 51, 52, 53, 54], [1, 1, 1, 0, 0]) == 53
    assert trial_measure.flip_code([50, 51, 52, 53, 54], [1, 0, 0, 0, 0]) == 51


def test_flip_code_rejects_bad_sweeps():
    codes = [10, 11, 12, 13]
    for bits in ([0, 0, 1, 1], [1, 0, 1, 0], [1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 0, 1]):
        with pytest.raises(MeasureError):
            trial_measure.flip_code(codes, bits)
    with pytest.raises(MeasureError):
        trial_measure.flip_code([10, 12, 13], [1, 0, 0])
    with pytest.raises(MeasureError):
        trial_measure.flip_code(codes, [1, 1, 0])


def test_garbled_and_missing_waves_fail():
    with pytest.raises(MeasureError):
        trial_measure.read_waves(CASES / "trial_waves_garbled.txt")
    with pytest.raises(MeasureError):
        trial_measure.read_waves(CASES / "trial_waves_absent.txt")
    waves, _ = known()
    with pytest.raises(MeasureError):
        trial_measure.column(waves, "v(xcore.l9)")


def test_logic_levels_are_the_controller_outputs():
    values = trial.logic_values(trial.cycle("trial", True, 2, 3))
    assert values["gate_trial"] == 1 and values["gate_run"] == 0 and values["step_rst_n"] == 0
    assert [values[f"coarse{i}"] for i in range(4)] == [1, 1, 0, 0]
    assert [values[f"fine{i}"] for i in range(5)] == [1, 1, 1, 0, 0]

    values = trial.logic_values(trial.cycle("run", False, 0, 0))
    assert values["gate_run"] == 1 and values["gate_trial"] == 0 and values["step_rst_n"] == 1
    assert values["coarse0"] == 0 and values["fine0"] == 0


def test_sources_drive_every_core_input():
    ports = (ROOT / "spice" / "dll_core.spice").read_text().replace("\n+", " ").split("\n")[1].split()
    values = trial.logic_values(trial.cycle("run", False, 0, 0))
    assert list(values) == ports[7:-2]

    deck = (ROOT / "benches" / "trial_tb.sp").read_text().replace("\n+", " ")
    instance = next(line for line in deck.split("\n") if line.startswith("Xcore")).split()
    assert instance[6:9] == ["gate_run", "gate_trial", "step_rst_n"]


def test_sweep_reads_each_code_once_in_each_mode():
    cycles = trial.sweep_schedule(1, [40, 41, 42])
    reads = [state["read"] for state in cycles if state["read"]]
    assert reads == [("trial", 40), ("trial", 41), ("trial", 42), ("run", 40), ("run", 41), ("run", 42)]
    # every trial decision follows a cycle in reset at the same code
    for before, state in zip(cycles, cycles[1:]):
        if state["read"] and state["mode"] == "trial":
            assert before["reset"] and not state["reset"] and before["fine"] == state["fine"]


def test_sources_change_at_the_boundary():
    cycles = [trial.cycle("trial", True, 0, 1), trial.cycle("trial", False, 0, 2)]
    text = trial.sources(cycles, [0.0, 5e-9, 15e-9], VDD)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["Vlogic_fine0"].endswith(" 1.8")
    assert lines["Vlogic_fine1"] == "Vlogic_fine1 fine1 0 pwl(0 0 5e-09 0 5.06e-09 1.8)"
    assert lines["Vlogic_step_rst_n"] == "Vlogic_step_rst_n step_rst_n 0 pwl(0 0 5e-09 0 5.06e-09 1.8)"
    assert lines["Vlogic_fine2"].endswith(" 0")


def test_offset_is_trial_less_run():
    trial_late = {"trial": ([50, 51, 52, 53], [1, 1, 1, 0]), "run": ([50, 51, 52, 53], [1, 0, 0, 0])}
    figures = trial_measure.sweep_figures(trial_late, {53: 1.2501e-9, 51: 1.2402e-9})
    assert figures["trial_threshold_code"] == 53
    assert figures["run_threshold_code"] == 51
    assert figures["trial_offset_codes"] == 2
    assert figures["threshold_line_delay_ps"] == pytest.approx(1250.1)

    run_late = {"trial": trial_late["run"], "run": trial_late["trial"]}
    assert trial_measure.sweep_figures(run_late, {})["trial_offset_codes"] == -2
    assert "threshold_line_delay_ps" not in trial_measure.sweep_figures(run_late, {})


def test_offset_of_a_bad_sweep_fails():
    with pytest.raises(MeasureError):
        trial_measure.sweep_figures({"trial": ([50, 51], [0, 1]), "run": ([50, 51], [1, 0])}, {})


def test_reduced_core_draws_every_code_of_the_sweep(tmp_path):
    cycles = trial.sweep_schedule(2, list(range(15, 22)))
    core = trial.reduced_core(tmp_path, cycles)
    text = core.read_text()
    assert text.startswith("* dll_core reduced: coarse 0 to 2, fine 13 to 25")
    assert "Xdrive_f15 " in text and "Xdrive_f21 " in text and "Xdrive_f12 " not in text


def test_reduced_core_fails_for_codes_too_far_apart(tmp_path):
    cycles = trial.scan_schedule([(1, 0), (1, 64)])
    with pytest.raises(SystemExit):
        trial.reduced_core(tmp_path, cycles)
